* rudbias_startup: start-up and fast-settle control of rudbias, IHP SG13G2 sg13_hv MOS, VDD-level logic.
* Fourth design of the block (design review D2; Design failures met, "A new start-up block", attempt 4).
* Ports:
*   VDD, VSS  supply
*   sense     input: the core's cascoded 1/10 copy (about 1 uA) is sourced into it
*   kick      output: the core's PMOS gate line; pulled down (current sunk) while sense reads no current
*   nb        master_n's gate/drain node: the ceiling (a copy of master_n's M1) sinks Iref from it until
*             h2 rises; one gate of the master_p window (XWN)
*   msn       input: master_n's small NMOS copy sinks about 1 uA out of it once master_n flows
*   msp       input: master_p's small PMOS copy sources about 1 uA into it once master_p flows
*   pb        master_p's gate/drain node; about 16 uA is drawn from it while msp reads no current, and the
*             floor (a copy of master_p's M1) feeds it until the floor line h has risen
*   settle    output, high from power-up until sense, msn and msp all read current, the floor has faded
*             and master_p's copy lies inside the window (pb near its final level), plus a hold
*   settle_b  its complement (also holds the mux's channels deselected)
* Sequence: detectors read current -> h rises from VSS (~0.5 V/us) -> h2 rises once h is past hb's
* threshold (about 0.8 V) and pb lies inside the window -> nb's ceiling fades (h2's first 0.2 to 0.4 V)
* -> pb's floor fades (h from about 1.8 V to VDD - |VT|) -> settle falls (h2 past XI1's threshold).
* Each input current is compared with an rhigh load of about 8 Mohm (a threshold of 0.14 to 0.32 uA over
* the corners), so "no current" is read with the core, a cascode or a master off, independent of node
* voltages, and each detector input has a path to its rail at every supply on the ramp (design review
* D3: the MOS loads gated from a rail were off below their threshold and left the inputs to leakage).
* Hysteresis: each load has a quarter more rhigh in series (2940 + 735 um), shorted by a switch while its
* detector reads no current. A copy must clear the shorter load's threshold to be read (the 4:1 margin
* above), and must then fall below 0.8 of that threshold before the detector flips back: a copy that
* hovers near the threshold (a slow ramp, supply noise) does not make settle chatter. The feedback runs
* through the input's own 8 Mohm load and about 50 fF (0.4 us), and through a 0.45/8 um switch that
* changes the load by a quarter only: a flip spans about a microsecond, ten of the fast ramps' 100 ns
* steps; on the 10 ms ramp the copies cross their thresholds with VDD below 1 V.
* The holds are currents of about 0.4 uA into cap_cmim of about 0.9 pF (h) and 1.0 pF (h2); h's comes
* from two sources whose drifts oppose: a PMOS gated by VSS (in triode: strongest cold and at 3.6 V) and
* a copy of the core's current on kick (Iref rises with temperature).
* Static current after start-up: the copies' own currents through the resistor loads (about 0.4 uA each
* at 3.3 V) and the window's XWP into XWN (1 to 1.5 uA); every other node sits at a rail, so no other
* current flows. Each hysteresis node (hs, hn, hp) lies between two resistors, and w, c and cn have a path
* to a rail (XLW, XCLP, XCLN), so every node is defined at every supply (review D3).
.subckt rudbias_startup VDD VSS sense kick nb msn msp pb settle settle_b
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
XIP1N mspn  msp  VSS  VSS sg13_hv_nmos w=0.45u l=2u    ; its NMOS half, L=2u as XIS1N
* --- pb pull: breaks the feeder deadlock (every sink cell's M4, master_n's and the feeder's too, is gated
* by pb): it must bring pb (with pbf through the closed bypass, about 25 pF) down to where those M4 conduct
* before Iref has charged nb to its final VGS (about 4 us after the kick), and must exceed master_p's
* current at the msp threshold (10 x 0.43 uA): the 1.3 uA of an l=100u device did neither, so master_n ran
* open-loop and nb rose to 2.35 V (final 1.10 V; startup bench, tt, 1 us ramp: 12 % and 18 % at 20 us).
XPBP  pb    mspn VSS  VSS sg13_hv_nmos w=0.45u l=8u   ; switch and limit in one: 15 to 17 uA over corners, off after
* --- master_p floor (design review D2). While master_p's cascode is still off (its M2's gate slews from
* VDD at its M4's 0.03 uA a unit into 115 fF a unit: several us, longer cold), the feeder's 10 uA (and
* the pb pull) would drag pb and, through the closed bypass, pbf down to about 1.0 V (final 1.76 V at
* ss_cold); the outputs' own cascodes come on on the same slew and read pb's low level: 166 to 189 %
* overshoot at ss_cold on the 1 us ramp, with settle high all along. XCLP is a copy of master_p's M1
* (10 PMOS units, gate on pb, source VDD): through XCLS it takes the feeder's current at about pb's final
* level until master_p's cascode conducts, then the two share it (pb above its final level, outputs below
* their final value) and it fades as h rises, so pb comes down to its final level from above.
XCLP  c     pb   VDD  VDD sg13_hv_pmos w=25u l=12u    ; 10 PMOS units as master_p's M1: 10 uA at pb's final level
XCLS  pb    h    c    VDD sg13_hv_pmos w=6u l=2u      ; the floor's switch; gate h: the floor fades (90 to 10 %)
*                                                       as h rises from 1.78 to 2.49 V at tt, 1.55 to 2.11 V at
*                                                       ss_cold (over a microsecond or more: a 10 uA change
*                                                       spread out, no step); wide, so that the fade starts late
*                                                       in h's ramp. Once off, XCLP sits in triode with c at
*                                                       VDD: no current.
* --- master_n ceiling, the same for nb: until master_n's cascode conducts (its M2's gate slews up at its
* M4's 0.067 uA a unit into 80 fF a unit once pb lets M4 conduct), Iref charges nb and, through the closed
* bypass, nbf above their level, and the sinks' cascodes come on with them: 147 % on the sinks at tt and
* 282 % at ss_cold on the 100 us ramp (VDD near 1.7 V) with the master_p floor alone. XCLN is a copy of
* master_n's M1 (2 NMOS units, gate on nb): through XCNS it sinks Iref at about nb's final level (so the
* sources' M4, gated by nb, slew at their normal rate: 3 units held nb 0.16 V low, the sources came on
* 2 us later and met the released floor: 25 % at ss_cold, 1 us), shares it once master_n's cascode
* conducts, and fades as h2 rises, after the floor.
XCLN  cn    nb   VSS  VSS sg13_hv_nmos w=15u l=19u    ; 2 NMOS units as master_n's M1: 10 uA at nb's final level
XCNS  cn    h2   nb   nb  sg13_hv_pmos w=40u l=1u     ; the ceiling's switch, a PMOS in its own n-well on nb, so
*                                                       that it conducts at any VDD on the ramp (an NMOS would need
*                                                       its gate 2 V above nb); wide, so that its drop leaves nb at
*                                                       XCLN's VGS (10/1 let nb 0.1 V higher at ss_cold); gated by
*                                                       h2: on while h2 < nb - |VT| (h2's first 0.2 to 0.4 V, some
*                                                       1 us: a 10 uA change spread over ten 100 ns steps).
*                                                       Gated by h it let go 3.5 us after h started, before master_n
*                                                       regulated (44 % at ss_cold, 100 us). Once off, XCLN sits in
*                                                       triode with cn at VSS: no current.
* --- master_p window: master_p's level against master_n's, read before the bypass opens. XWP is one
* PMOS unit on pb, as the array's msp copy: about 1 uA at master_p's level (up to about 1.5 uA with its
* drain some 2 V further from VDD than master_p's M1: the block bench read 1.47 uA), several
* times that while pb sits low. XWN is 0.4 of an NMOS unit on nb: about 2 uA, set by Iref through
* master_n, so the ratio holds at every corner. Node w rises only while XWP sources more than XWN sinks
* plus XLW's pull (0.07 to 0.16 uA at the inverter's threshold): w high = master_p's copy above about
* twice its final value (pb some 0.15 V or more below its level). No feedback on w: it is a current
* difference into XLW and the two long devices' output resistance (about 10 Mohm in parallel), so it
* moves only as far as pb's imbalance pushes it; with w at about 0.1 pF a whole 1 uA of imbalance moves
* it at about 10 V/us (0.3 us rail to rail: three of the fast ramps' 100 ns steps), and on the 10 ms ramp
* it follows pb's level point by point (5 us steps). At the working point w sits near VSS (XWN in
* triode): its inverters draw nothing; XWP's 1 to 1.5 uA is this block's one standing current.
XWP   w     pb   VDD  VDD sg13_hv_pmos w=2.5u l=12u   ; master_p's unit: same W/L as XMsp and master_p's M1
XWN   w     nb   VSS  VSS sg13_hv_nmos w=3u l=19u     ; 0.4 NMOS unit (7.5u/19u per 5 uA): 2 uA
XLW   w     VSS  VSS  rhigh w=0.5u l=5880u            ; ~16 Mohm: defines w with both copies off (review D3)
XIW1P wb    w    VDD  VDD sg13_hv_pmos w=0.45u l=2u   ; wb = NOT(w): low while pb sits low;
XIW1N wb    w    VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; L=2u limits crowbar on w's slow edge
XIW2P wr    wb   VDD  VDD sg13_hv_pmos w=0.45u l=2u   ; wr: high while master_p's copy is above the window
XIW2N wr    wb   VSS  VSS sg13_hv_nmos w=0.45u l=2u    ; its NMOS half, minimum width: drives XHD4's gate only
* --- floor line h: held at VSS while any detector reads no current, then charged by ~0.4 uA. It gates
* only the floor's switch, so the floor fades on a fixed slope (no loop through pb): by the time h passes
* about 1.8 V master_p's cascode has had time to come on. The slope is bounded both ways: a faster one
* lets pb sag at ss -40 C 3.0 V before master_p's cascode conducts (the sources overshoot), a slower one
* holds the ceiling and the release too long at ss 105 C 3.0 V and ff -40 C 3.6 V for 1 % at 20 us.
XHC   h     VSS  VDD  VDD sg13_hv_pmos w=0.45u l=125u ; ~0.3 uA at tt, gated by VSS
XHK   h     kick VDD  VDD sg13_hv_pmos w=0.4u l=17u   ; ~0.1 uA at tt: 1/40 of a core PMOS (10u/10u, 5 uA)
XCH   h     VSS  cap_cmim w=24u l=24u                 ; ~0.86 pF: 0.47 V/us at tt, 0.32 to 0.73 over the crossings
XHD1  h     nok  VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while the core's copy reads no current
XHD2  h     msn  VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while master_n's copy reads no current
XHD3  h     mspn VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while master_p's copy reads no current
* --- hold h2: counted from h passing the hb inverter's threshold (about 0.8 V, before the floor's fade),
* and held back while pb lies below the window, so the bypass opens only with master_p regulating (review D2): it
* carries the feeder's current alone and pb sits at its level, which pbf then keeps
XHBP  hb    h    VDD  VDD sg13_hv_pmos w=0.45u l=10u  ; hb = NOT(h); L=10u: low crowbar while h ramps
XHBN  hb    h    VSS  VSS sg13_hv_nmos w=3.6u l=5u     ; 16 x XHBP's W/L: hb flips at h = 0.77 to 0.88 V, so h2 and
*                                                       the ceiling's fade start early: the sources' M4 (gated
*                                                       by nb) slew at full current only once the ceiling lets go
XHC2  h2    VSS  VDD  VDD sg13_hv_pmos w=0.45u l=100u ; ~0.4 uA, gated by VSS alone: a copy of Iref here
*                                                       keeps its current at VDD 1.8 V on the 100 us ramp, and
*                                                       the ceiling lets go before master_n can regulate
XCH2  h2    VSS  cap_cmim w=26u l=26u                 ; ~1.0 pF: some 2 us from the ceiling's fade to settle's fall,
*                                                       so nb and pb are near their level while the bypass is
*                                                       closed (review F6); settle opens 1 to 3 us later
XHD5  h2    hb   VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while h is low (the floor on)
XHD4  h2    wr   VSS  VSS sg13_hv_nmos w=0.45u l=2u   ; reset while pb lies below the window
* --- settle outputs: a weak long first stage on the slow ramp of h2, then two slew-limited stages. The
* release (the filters' bypass opening, the mux's hold letting go) is an edge of a few tenths of a us, not
* of a nanosecond: the two drivers are long devices, about 2 uA (PMOS) and 3.4 uA (NMOS) at tt, into
* 0.15 pF of cmim each plus some 50 fF of gates, so settle and settle_b slew at about 10 to 17 V/us
* (0.2 to 0.3 us rail to rail, two or three of the fast ramps' 100 ns steps). With 2u/0.5u drivers (1 ns
* edges) the whole-circuit transients stopped with 'timestep too small' at this edge: atestmc samples at
* tt and ss_cold, the ripple bench at ss_cold (docs: Design failures, "The release stopped the
* transients"). A slow bypass opening also spreads its charge over the filter's own time constant.
* While settle_b rises, the long XI3 devices' gate-drain capacitance lifts settle by up to about 0.1 V
* above VDD (startup and atestmc traces, tt) before XI3N pulls it down: it drives gates only.
XI1P  s1    h2   VDD  VDD sg13_hv_pmos w=0.45u l=10u  ; L=10u: low crowbar current while h2 ramps
XI1N  s1    h2   VSS  VSS sg13_hv_nmos w=0.45u l=10u   ; its NMOS half, L=10u as XI1P
XI2P  settle_b s1 VDD VDD sg13_hv_pmos w=0.45u l=20u  ; settle_b's rise: about 2 uA into 0.2 pF
XI2N  settle_b s1 VSS VSS sg13_hv_nmos w=0.45u l=40u  ; its fall: about 3.4 uA (L twice XI2P's)
XCSB  settle_b VSS cap_cmim w=10u l=10u               ; 0.15 pF, to VSS: settle_b sits low on the ramp
XI3P  settle settle_b VDD VDD sg13_hv_pmos w=0.45u l=20u ; settle's rise, as XI2P
XI3N  settle settle_b VSS VSS sg13_hv_nmos w=0.45u l=40u ; settle's fall, as XI2N
XCS   settle VDD cap_cmim w=10u l=10u                 ; 0.15 pF, to VDD: settle follows VDD up on the ramp
.ends rudbias_startup
