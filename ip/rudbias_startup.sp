* rudbias_startup: start-up and fast-settle control of rudbias, IHP SG13G2 sg13_hv MOS, VDD-level logic.
* Ports:
*   VDD, VSS  supply
*   sense     input: the core's cascoded 1/10 copy (about 1 uA) is sourced into it
*   kick      output: the core's PMOS gate line; pulled down (current sunk) while sense reads no current
*   msn       input: master_n's small NMOS copy sinks about 1 uA out of it once master_n flows
*   msp       input: master_p's small PMOS copy sources about 1 uA into it once master_p flows
*   pb        master_p's gate/drain node; about 16 uA is drawn from it while msp reads no current
*   settle    output, high from power-up until sense, msn and msp all read current, plus a hold
*   settle_b  its complement
* Each input current is compared with an rhigh load of about 8 Mohm (a threshold of 0.14 to 0.32 uA over
* the corners), so "no current" is read with the core, a cascode or a master off, independent of node
* voltages, and each detector input has a path to its rail at every supply on the ramp (design review
* D3: the MOS loads gated from a rail were off below their threshold and left the inputs to leakage).
* Hysteresis: each load has a quarter more rhigh in series (2940 + 735 um), shorted by a switch while its
* detector reads no current. A copy must clear the shorter load's threshold to be read (the 4:1 margin
* above), and must then fall below 0.8 of that threshold before the detector flips back: a copy that
* hovers near the threshold (a slow ramp, supply noise) does not make settle chatter.
* The hold is a current of about 0.4 uA into a cap_cmim of about 0.9 pF (a few us at tt).
* Static current after start-up: the copies' own currents through the resistor loads (about 0.4 uA each
* at 3.3 V); every other node sits at a rail, so no other current flows. Each hysteresis node (hs, hn,
* hp) lies between two resistors, so it is defined at every supply (review D3).
.subckt rudbias_startup VDD VSS sense kick msn msp pb settle settle_b
* --- current comparator on sense: an rhigh load of about 8 Mohm to VSS (w=0.5u, 5880 squares). sense
* reads current once copy x R passes the inverter's threshold (about 0.45 VDD): 0.19 uA at tt, 0.14 uA
* at ss_cold (rhigh wcs and -40 C: +25 % and +15 %), 0.32 uA at ff_hot (bcs, 105 C: -25 %, -18 %), so the
* copy (0.76 to 1.4 uA over those corners) clears it at least 4:1. A resistor, not a MOS load: it holds
* sense at VSS at every supply on the ramp, where a MOS load gated from VDD is off below its threshold and
* leaves sense to leakage (it rode 0.6 V above VDD: design review D3). Its body capacitance to VSS
* (about 50 fF) keeps sense low on a fast ramp.
XLS   sense hs   VSS  rhigh w=0.5u l=2940u            ; ~8 Mohm, body on VSS (over the substrate)
XLSH  hs    VSS  VSS  rhigh w=0.5u l=735u             ; hysteresis: 735 = 2940/4 um, +25 % once sense reads current
XSHS  hs    nok  VSS  VSS sg13_hv_nmos w=0.45u l=8u   ; shorts XLSH while nok is high; L=8u: slow (L=1u, 2u stopped the 10 us ramp)
XIS1P nok   sense VDD VDD sg13_hv_pmos w=0.45u l=2u   ; nok = NOT(sense reads current); L=2u limits crowbar
XIS1N nok   sense VSS VSS sg13_hv_nmos w=0.45u l=2u   ; on a slow sense edge
* --- kick: sinks ~6 uA out of the PMOS gate line while nok is high; L=20u limits the kick current
XKICK kick  nok  VSS  VSS sg13_hv_nmos w=0.45u l=20u  ; pulls pg down: all core PMOS devices conduct
* --- master_n detector: a resistor pull-up on msn against the 1 uA sunk copy: msn high = no current
XLMN  hn    msn  VDD  rhigh w=0.5u l=2940u            ; msn pull-up: ~8 Mohm as XLS, over an n-well on VDD
*                                                       (body VDD), so a fast ramp carries msn up (no current)
XLMNH VDD   hn   VDD  rhigh w=0.5u l=735u             ; hysteresis: +25 % once msn reads current
XIN1P msnb  msn  VDD  VDD sg13_hv_pmos w=0.45u l=2u   ; msnb = NOT(msn): low while master_n's copy reads
XIN1N msnb  msn  VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; no current; L=2u as XIS1: limits crowbar on a slow edge
XSHN  hn    msnb VDD  VDD sg13_hv_pmos w=0.45u l=8u   ; shorts XLMNH while msnb is low; L=8u as XSHS
* --- master_p detector: a resistor pull-down on msp against the 1 uA sourced copy
XLP   msp   hp   VSS  rhigh w=0.5u l=2940u            ; msp load, ~8 Mohm as XLS
XLPH  hp    VSS  VSS  rhigh w=0.5u l=735u             ; hysteresis: +25 % once msp reads current
XSHP  hp    mspn VSS  VSS sg13_hv_nmos w=0.45u l=8u   ; shorts XLPH while mspn is high; L=8u as XSHS
XIP1P mspn  msp  VDD  VDD sg13_hv_pmos w=0.45u l=2u   ; mspn = NOT(msp reads current)
XIP1N mspn  msp  VSS  VSS sg13_hv_nmos w=0.45u l=2u
* --- pb pull: breaks the feeder deadlock (every sink cell's M4, master_n's and the feeder's too, is gated
* by pb): it must bring pb (with pbf through the closed bypass, about 25 pF) down to where those M4 conduct
* before Iref has charged nb to its final VGS (about 4 us after the kick), and must exceed master_p's
* current at the msp threshold (10 x 0.43 uA): the 1.3 uA of an l=100u device did neither, so master_n ran
* open-loop and nb rose to 2.35 V (final 1.10 V; startup bench, tt, 1 us ramp: 12 % and 18 % at 20 us).
XPBP  pb    mspn VSS  VSS sg13_hv_nmos w=0.45u l=8u   ; switch and limit in one: 15 to 17 uA over corners, off after
* --- hold: h is held at VSS while any of the three reads no current, then charged by ~0.4 uA
XHC   h     VSS  VDD  VDD sg13_hv_pmos w=0.45u l=100u ; hold current source, W/L 0.45/100 gated by VSS
XCH   h     VSS  cap_cmim w=24u l=24u                 ; ~0.86 pF: hold ~ C VM / I ~ 3 us at tt
XHD1  h     nok  VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while the core's copy reads no current
XHD2  h     msn  VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while master_n's copy reads no current
XHD3  h     mspn VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while master_p's copy reads no current
* --- settle outputs: a weak long first stage on the slow ramp of h, then two driving stages
XI1P  s1    h    VDD  VDD sg13_hv_pmos w=0.45u l=10u  ; L=10u: low crowbar current while h ramps
XI1N  s1    h    VSS  VSS sg13_hv_nmos w=0.45u l=10u
XI2P  settle_b s1 VDD VDD sg13_hv_pmos w=2u l=0.5u    ; settle_b driver for the filters' switch gates
XI2N  settle_b s1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI3P  settle settle_b VDD VDD sg13_hv_pmos w=2u l=0.5u ; settle driver
XI3N  settle settle_b VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends rudbias_startup
