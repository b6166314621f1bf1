* rudbias_mirrors: output mirror array of rudbias (masters, feeder, outputs, replicas, start-up copies).
* Every cell is a regulated cascode: M1 mirror device, M2 cascode, M3 common-source aux amplifier that
* senses M1's drain X and drives M2's gate G2, M4 current-source load of M3.
* Units: NMOS unit = 5 uA (M1 w=7.5u l=19u), PMOS unit = 1 uA (M1 w=2.5u l=12u). Every M1, M2, M3, M4
* and compensation device carries m = n (the cell's unit count) on its device line, so a replica (one
* tenth of its branch) has the same current density in all four devices and its M1 sits at the same VDS
* (M2 scales by its finger count ng = n instead, with shared drains, see below).
* m is set on device lines only, never on a subcircuit instance (one mismatch draw per device total).
*
* Loop-break pair: each cell has two ports, X (M1 drain = M2 source) and XS (M3 gate). The parent ties
* them to one node. A stability bench instances the cell with a 0 V probe source between X and XS (and a
* current injector) to open the regulation loop there (Middlebrook double injection / Tian).
*
* M4 bias (review R4): sink cells take M4's gate from pb (unfiltered master_p node), source cells from nb
* (unfiltered master_n node); never from nbf/pbf.
* Zero state: with pb at VDD every sink-cell M4 is off, so master_n's and the feeder's cascodes are off
* and pb stays up. The start-up block leaves this state by pulling pb (its pb port); block benches use a
* stand-in source on pb that is off at the working point.

*--------------------------------------------------------------------------------------------------
* NMOS sink cell. D output (M2 drain), G M1 gate, PB M4 gate (pb), n = number of 5 uA units.
.subckt rudbias_rgcn D G X XS PB VDD VSS n=1
* M1: 142 um^2 per unit: sigma_I = 0.234 % at gm/I 3.95 /V (7 mV and 0.5 % over sqrt(WL)); VGS 1.10 V
*     at tt (strong inversion, the higher overdrive of M1 vs M3 that review R3 asks for).
XM1 X G VSS VSS sg13_hv_nmos w=7.5u l=19u m={n}
* M2: cascode, w/l 3 per unit (VDSAT about 0.17 V at 5 uA), drawn as one device of n fingers of 1.5 um
*     with shared drains: its drain junction to the substrate is most of the output capacitance, which
*     costs rejection at 1 MHz (the pin moves with VDD through the PMOS diode load). No part in matching.
XM2 D G2 X VSS sg13_hv_nmos w={1.5u*n} l=0.5u ng={n}
* M3: as long as M1 (review R3), w=1.2u, at about 0.067 uA per unit: moderate inversion, VGS about
*     0.72 V, so VDS(M1) = 0.72 V and VGS(M1) - VGS(M3) = 0.38 V in the master. Narrow on purpose: its
*     gate is most of C_X (ripple current C_X dV(X)/dt at the output). At L = 19 um its transit time
*     (about 60 ns) adds phase lag from about 1 MHz: the loop crosses near 1.3 MHz.
XM3 G2 XS VSS VSS sg13_hv_nmos w=1.2u l=19u m={n}
* M4: PMOS on pb, w/l 1/80 of the PMOS unit's: about 0.067 uA per NMOS unit (aux 1.3 % of the branch).
XM4 G2 PB VDD VDD sg13_hv_pmos w=0.5u l=40u m={n}
* MC: gate-oxide cap on G2 to VSS (G2 at about 1.5 V, inverted), 80 fF per unit: the dominant pole, for
*     about 70 deg of margin; it also holds G2 against M4's drain cap to the n-well (VDD) at 1 MHz.
XMC VSS G2 VSS VSS sg13_hv_nmos w=4.2u l=4.2u m={n}
.ends rudbias_rgcn

*--------------------------------------------------------------------------------------------------
* PMOS source cell. D output (M2 drain), G M1 gate, NB M4 gate (nb), n = number of 1 uA units.
.subckt rudbias_rgcp D G X XS NB VDD VSS n=1
* M1: 30 um^2 per unit: sigma_I = 0.28 % at gm/I 3.3 /V (4.5 mV and 0.4 % over sqrt(WL)); VSG 1.25 V.
XM1 X G VDD VDD sg13_hv_pmos w=2.5u l=12u m={n}
* M2: cascode, w/l 2 per unit (VDSAT about 0.17 V at 1 uA), one device of n fingers of 1 um with shared
*     drains: its drain junction to the n-well (VDD) is the output capacitance that VDD ripple drives
*     straight into the pin (10 fF allowance for ISRC20).
XM2 D G2 X VDD sg13_hv_pmos w={1u*n} l=0.5u ng={n}
* M3: as long as M1, w=0.8u, at about 0.03 uA per unit: near weak inversion, VSG about 0.8 V, so
*     VSG(M1) - VSG(M3) is about 0.45 V in the master; narrow to keep C_X (its gate) small.
XM3 G2 XS VDD VDD sg13_hv_pmos w=0.8u l=12u m={n}
* M4: NMOS on nb, w/l 1/130 of the NMOS unit's: about 0.03 uA per PMOS unit (aux 3 % of the branch).
XM4 G2 NB VSS VSS sg13_hv_nmos w=0.3u l=100u m={n}
* MC: gate-oxide cap on G2 to VDD (G2 about 1.6 V below VDD, inverted), 115 fF per unit: dominant pole,
*     and at 1 MHz it holds G2 to VDD against M4's drain cap to VSS (G2 ripple = C_M4d / C_MC).
XMC VDD G2 VDD VDD sg13_hv_pmos w=5u l=5u m={n}
.ends rudbias_rgcp

*--------------------------------------------------------------------------------------------------
.subckt rudbias_mirrors VDD VSS nb pb nbf pbf msn msp ISNK50_0 ISNK50_1 ISNK50_2 ISNK50_3 ISNK100 ISRC50
+ ISRC20_0 ISRC20_1 rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7
* master_n: 2 NMOS units, Iref (10 uA from the core) into M2's drain nb, M1's gate on nb.
Xmn nb nb xmn xmn pb VDD VSS rudbias_rgcn n=2
* feeder: 2 NMOS units on nb, sinks 10 uA from pb (master_p's input).
Xfd pb nb xfd xfd pb VDD VSS rudbias_rgcn n=2
* master_p: 10 PMOS units, pb is M1's gate and M2's drain.
Xmp pb pb xmp xmp nb VDD VSS rudbias_rgcp n=10
* Sinks on nbf: 50 uA = 10 units, 100 uA = 20 units.
Xs0 ISNK50_0 nbf xs0 xs0 pb VDD VSS rudbias_rgcn n=10
Xs1 ISNK50_1 nbf xs1 xs1 pb VDD VSS rudbias_rgcn n=10
Xs2 ISNK50_2 nbf xs2 xs2 pb VDD VSS rudbias_rgcn n=10
Xs3 ISNK50_3 nbf xs3 xs3 pb VDD VSS rudbias_rgcn n=10
Xs4 ISNK100 nbf xs4 xs4 pb VDD VSS rudbias_rgcn n=20
* Sources on pbf: 50 uA = 50 units, 20 uA = 20 units.
Xp5 ISRC50 pbf xp5 xp5 nb VDD VSS rudbias_rgcp n=50
Xp6 ISRC20_0 pbf xp6 xp6 nb VDD VSS rudbias_rgcp n=20
Xp7 ISRC20_1 pbf xp7 xp7 nb VDD VSS rudbias_rgcp n=20
* Replicas, one tenth of each branch, same units, same filtered lines.
Xr0 rep0 nbf xr0 xr0 pb VDD VSS rudbias_rgcn n=1
Xr1 rep1 nbf xr1 xr1 pb VDD VSS rudbias_rgcn n=1
Xr2 rep2 nbf xr2 xr2 pb VDD VSS rudbias_rgcn n=1
Xr3 rep3 nbf xr3 xr3 pb VDD VSS rudbias_rgcn n=1
Xr4 rep4 nbf xr4 xr4 pb VDD VSS rudbias_rgcn n=2
Xr5 rep5 pbf xr5 xr5 nb VDD VSS rudbias_rgcp n=5
Xr6 rep6 pbf xr6 xr6 nb VDD VSS rudbias_rgcp n=2
Xr7 rep7 pbf xr7 xr7 nb VDD VSS rudbias_rgcp n=2
* Start-up sense copies (plain, about 1 uA): msn sinks from msn on nb (w/l 1/5 of the NMOS unit),
* msp sources into msp on pb (one PMOS unit). They read nb's and pb's level, not the masters' loops
* (design review D2, open: see signoff/pending).
XMsn msn nb VSS VSS sg13_hv_nmos w=1.5u l=19u
XMsp msp pb VDD VDD sg13_hv_pmos w=2.5u l=12u
* No estimated wire loads here: the block is drawn (layout/rudbias_mirrors.tcl), and its C-only
* extraction carries the gate lines' and the outputs' wiring.
.ends rudbias_mirrors
