* rudbias_mux: test mux. Eight channels, one per replica in SEL order: channel k level-shifts en_k
* (VDDD, 1.2 V) to VDD and steers rep_k either to ATEST (selected) or to its dump rail (deselected).
* rep0..rep4 are sink replicas (dump rail VDD, PMOS dump switch); rep5..rep7 are source replicas (dump
* rail VSS, NMOS dump switch). The replicas are always on, so the core's load never changes.
*
* Switching: break-before-make inside each channel. The dump switch opens before the ATEST gate closes
* and the ATEST gate opens before the dump switch closes (non-overlap NAND/NOR pair with a two-inverter
* delay in each feedback), so VDD or VSS never reaches ATEST through two on switches; the replica floats
* only for that delay (1.0 to 1.6 ns at tt, ss_cold and ff_hot, bench). Between channels nothing is
* enforced: ATEST may carry no replica for about a nanosecond of a code change (the tester holds it), or
* two at once, which only sums two currents into the forced pad.
*
* Power-up hold: settle_b, the start-up block's release (low from the supply ramp until the core and both
* masters run plus its hold, then high), holds every channel's latch deselected through a PMOS on selb,
* so no latch is left to resolve on its own while VDD ramps with VDDD off, and no channel can be selected
* before the start-up block releases the IP (the datasheet's power-up order: VDD, then VDDD, then the
* force). After the release the hold is off and draws nothing.
* VDDD off: en_k and its local complement both fall to VSS; a weak long PMOS (gate on VDDD) then lifts
* the shifter's selb node and the latch regenerates to "deselected" (MX pulls sel down), whatever state it
* held. With VDDD up that leaker carries current only in the one selected channel (selb held low by MA),
* 0.14 to 0.16 uA from VDD to VSS in test mode (bench, three corners); deselected channels draw leakage
* only (mux VDD 2 to 4 nA idle).
* Bodies: NMOS to VSS, PMOS to VDD. Junction areas left to the kit's subcircuit (as = ad = 0).
* Needs the kit's sg13g2_stdcell.spice (sg13g2_inv_1 Y A VDD VSS) in the deck.

* Control of one channel: level shifter plus break-before-make sequencer, all outputs on VDD.
*   AN, AP  ATEST transmission gate (AN high, AP low: rep to ATEST)
*   DP      sink dump PMOS gate (low: rep to VDD);  DPB  source dump NMOS gate (high: rep to VSS)
.subckt rudbias_mux_ctl VDD VSS VDDD settle_b en AN AP DP DPB
* local complement of en on VDDD; low with VDDD off, like en itself
Xib enb en VDDD VSS sg13g2_inv_1
* level shifter: MA/MB see only 1.08 V of gate at the low corner, so they are wide and short (W/L 4.4)
* against long, narrow cross-coupled PMOS (W/L 0.15) that see the full VDD; flips at ss, -40 C, 1.08 V
XMA  selb en  VSS VSS sg13_hv_nmos w=2u l=0.45u
XMB  sel  enb VSS VSS sg13_hv_nmos w=2u l=0.45u
XMPA sel  selb VDD VDD sg13_hv_pmos w=0.3u l=2u
XMPB selb sel  VDD VDD sg13_hv_pmos w=0.3u l=2u
* MX holds sel low from selb (deselected latch), so the leaker alone can flip a selected latch
XMX  sel  selb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* leaker: one narrow 40 um PMOS, gate on VDDD: about 0.15 uA against MA when selected, stronger
* (Vgs -VDD) once VDDD is off; the latch deselects about 75 ns after VDDD falls (block bench, tt;
* 45 to 55 ns over the corners before the power-up preset below). One device, not
* two 20 um ones in series: their middle node, defined only by leakage while VDD ramps with VDDD still
* off, ran to -2 V at tt and stopped the start-up transient (design review D3)
XMLK selb VDDD VDD VDD sg13_hv_pmos w=0.15u l=40u
* power-up preset: selb coupled to VDD and sel to VSS, so that on the supply ramp the latch follows VDD
* into "deselected" instead of resolving from a half-way state. Without them all eight latches sat with
* sel riding up with VDD and flipped together near 1.4 V of VDD, which stopped the start-up transient at
* ff -40 C 3.6 V wcs and an atestmc sample with 'timestep too small' (docs/failures.md). About 9 fF each:
* several times the nodes' own gate load, and small against what MA and MPA drive
XCPB selb VDD cap_cmim w=2.5u l=2.5u
XCPS sel  VSS cap_cmim w=2.5u l=2.5u
* power-up hold: lifts selb to VDD while settle_b is low (MX then holds sel at VSS), from the point on the
* ramp where VDD passes a threshold, so the latch is driven to "deselected", not left to regenerate. W/L
* 1/0.45 with its gate a whole VDD below its source: several times MA's pull at VDDD's 1.08 to 1.32 V of
* gate, so it also holds a channel whose en rose before the release (not the datasheet's order), and
* several times the cross-coupled MPB (0.3/2), so selb sits within millivolts of VDD. Off once settle_b
* is high.
XHLD selb settle_b VDD VDD sg13_hv_pmos w=1u l=0.45u
* DP = NAND(selb, APD): dump switch closes only once the ATEST gate is open (APD high). Gates here and
* below are near-minimum hv devices: each drives one or two small gates and needs no speed below a ns
XMDP1 DP   selb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XMDP2 DP   APD  VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XMDN1 DP   selb dn1 VSS sg13_hv_nmos w=0.6u l=0.45u
XMDN2 dn1  APD  VSS VSS sg13_hv_nmos w=0.6u l=0.45u
* DPB = not DP; minimum-ish inverter, drives one dump NMOS gate
XMIP1 DPB  DP   VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XMIN1 DPB  DP   VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* DPD: DPB delayed by two long-L inverters (about 1 ns): the ATEST gate closes only after the dump opened
XMID1 d1   DPB  VDD VDD sg13_hv_pmos w=0.3u l=2u
XMID2 d1   DPB  VSS VSS sg13_hv_nmos w=0.3u l=2u
XMID3 DPD  d1   VDD VDD sg13_hv_pmos w=0.3u l=2u
XMID4 DPD  d1   VSS VSS sg13_hv_nmos w=0.3u l=2u
* AN = NOR(selb, DPD): ATEST gate closes only when selected and the dump switch is open; the series
* PMOS are 4x the NMOS so AN rises about as fast as it falls
XMAP1 an1  selb VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XMAP2 AN   DPD  an1 VDD sg13_hv_pmos w=1.2u l=0.4u
XMAN1 AN   selb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMAN2 AN   DPD  VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* AP = not AN
XMIP2 AP   AN   VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XMIN2 AP   AN   VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* APD: AP delayed by two long-L inverters: the dump closes only after the ATEST gate opened
XMIA1 a1   AP   VDD VDD sg13_hv_pmos w=0.3u l=2u
XMIA2 a1   AP   VSS VSS sg13_hv_nmos w=0.3u l=2u
XMIA3 APD  a1   VDD VDD sg13_hv_pmos w=0.3u l=2u
XMIA4 APD  a1   VSS VSS sg13_hv_nmos w=0.3u l=2u
.ends rudbias_mux_ctl

* Sink channel (replica sinks current from rep): dump to VDD through a PMOS.
.subckt rudbias_mux_snk VDD VSS VDDD settle_b en rep ATEST
Xc VDD VSS VDDD settle_b en AN AP DP DPB rudbias_mux_ctl
* ATEST gate: 1 um / 0.5 um each: a few kohm on at 1.5 V (tens of mV at 10 uA), small charge and
* off leakage (7 off paths must stay well under 2 nA at ff, 105 C)
XMSN rep AN ATEST VSS sg13_hv_nmos w=1u l=0.5u
XMSP rep AP ATEST VDD sg13_hv_pmos w=1u l=0.5u
* dump: full Vgs from VDD, holds rep within tens of mV of VDD at 10 uA
XMDU rep DP VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends rudbias_mux_snk

* Source channel (replica sources current into rep): dump to VSS through an NMOS.
.subckt rudbias_mux_src VDD VSS VDDD settle_b en rep ATEST
Xc VDD VSS VDDD settle_b en AN AP DP DPB rudbias_mux_ctl
* ATEST gate: 1 um / 0.5 um each, as in the sink channel (a few kohm on at 1.5 V, small charge and leakage)
XMSN rep AN ATEST VSS sg13_hv_nmos w=1u l=0.5u
XMSP rep AP ATEST VDD sg13_hv_pmos w=1u l=0.5u
* dump: full Vgs from VSS, holds rep within tens of mV of VSS at 5 uA
XMDU rep DPB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends rudbias_mux_src

.subckt rudbias_mux VDD VSS VDDD settle_b en0 en1 en2 en3 en4 en5 en6 en7 rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7
+ ATEST
X0 VDD VSS VDDD settle_b en0 rep0 ATEST rudbias_mux_snk
X1 VDD VSS VDDD settle_b en1 rep1 ATEST rudbias_mux_snk
X2 VDD VSS VDDD settle_b en2 rep2 ATEST rudbias_mux_snk
X3 VDD VSS VDDD settle_b en3 rep3 ATEST rudbias_mux_snk
X4 VDD VSS VDDD settle_b en4 rep4 ATEST rudbias_mux_snk
X5 VDD VSS VDDD settle_b en5 rep5 ATEST rudbias_mux_src
X6 VDD VSS VDDD settle_b en6 rep6 ATEST rudbias_mux_src
X7 VDD VSS VDDD settle_b en7 rep7 ATEST rudbias_mux_src
.ends rudbias_mux
