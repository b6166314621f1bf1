* rudbias_core: self-biased beta-multiplier current reference on rppd, IHP SG13G2 sg13_hv MOS.
* Iref ~ 2/(mu Cox (W/L)1 R^2) (1 - 1/sqrt(K))^2 with K = 4, about 10 uA at tt.
* M1 and M2 sit in moderate inversion (VGS - VT about 0.3 V at 10 uA) so that the falling mobility
* partly offsets rppd's positive tc1 over temperature.
* Mirrors are cascoded with low-voltage (wide-swing) cascodes whose gates come from two 5 uA bias branches
* (counted in the quiescent current). Both bias branches hang on the PMOS gate line kick (= pg), so that
* the start-up pull on kick alone turns on the mirrors, the cascode biases and the copies.
* Ports:
*   VDD, VSS  supply
*   nb        cascoded PMOS copy of Iref (10 uA) sourced into master_n's drain/gate node
*   kick      the PMOS gate line pg; the start-up block sinks current from it to leave the zero state
*   sense     cascoded 1/10 PMOS copy (about 1 uA) sourced into the start-up block's sense input
* Nothing is filtered here. Long devices (L = 10 um) for mirror matching and output resistance; cascodes
* at L = 3 um (rout comes from the stack, not from their own length).
.subckt rudbias_core VDD VSS nb kick sense
* --- branch A: PMOS current source (cascoded) into NMOS diode M1 (wide-swing: gate ng at the cascode drain)
XPA   a1   kick VDD  VDD sg13_hv_pmos w=20u l=10u ng=2 ; mirror unit: 10 uA at VSG ~1.3 V, L for matching
XPCA  ng   pcb  a1   VDD sg13_hv_pmos w=20u l=3u  ng=2 ; PMOS cascode, same W as the mirror, short L enough
XNCA  ng   ncb  a2   VSS sg13_hv_nmos w=12u l=3u       ; NMOS cascode of M1, holds VDS(M1) ~0.5 V at tt
XM1   a2   ng   VSS  VSS sg13_hv_nmos w=12u l=10u      ; beta-multiplier diode device, W/L = 1.2, moderate inversion
* --- branch B: PMOS diode (via cascode) over M2 = 4 x M1 with the rppd in its source
XPB   b1   kick VDD  VDD sg13_hv_pmos w=20u l=10u ng=2 ; diode side of the PMOS mirror, sets pg
XPCB  kick pcb  b1   VDD sg13_hv_pmos w=20u l=3u  ng=2 ; its cascode; the drain carries pg (wide-swing diode)
XNCB  kick ncb  b2   VSS sg13_hv_nmos w=12u l=3u       ; cascode of M2: holds VDS(M2) so Iref ignores VDD
XM2   b2   ng   b3   VSS sg13_hv_nmos w=12u l=10u m=4  ; K = 4: one draw of 4 x M1, (1 - 1/sqrt K)^2 = 1/4
* R: 64.8 squares of rppd, ~17 kohm: Iref 10 uA at tt, IR = VGS1 - VGS2 ~0.17 V. Drawn as six 10.8 um
* strips in series between dummy strips (layout/rudbias_core.tcl), so the schematic carries the same
* twelve contact heads as the layout (one 66 um strip and two heads read 3.3 % more current).
XR1   b3   r1   VSS  rppd w=1u l=10.8u
XR2   r1   r2   VSS  rppd w=1u l=10.8u
XR3   r2   r3   VSS  rppd w=1u l=10.8u
XR4   r3   r4   VSS  rppd w=1u l=10.8u
XR5   r4   r5   VSS  rppd w=1u l=10.8u
XR6   r5   VSS  VSS  rppd w=1u l=10.8u
* --- cascode bias: both branches 5 uA, both fed from pg so the kick starts them
XPN   ncb  kick VDD  VDD sg13_hv_pmos w=10u l=10u      ; half of a mirror unit: 5 uA into the NMOS bias diode
XNB   ncb  ncb  VSS  VSS sg13_hv_nmos w=1.5u l=10u     ; W/L 1/8 of M1 at half current: ncb leaves VDS(M1) ~0.5 V
XNM   pcb  ncb  VSS  VSS sg13_hv_nmos w=1.5u l=10u     ; copy of XNB: pulls 5 uA out of the PMOS bias diode
XPB2  pcb  pcb  VDD  VDD sg13_hv_pmos w=2.5u l=10u     ; W/L 1/8 of the mirror unit at half current: sets pcb
* --- copies
XPO   o1   kick VDD  VDD sg13_hv_pmos w=20u l=10u ng=2 ; nb copy: one mirror unit, 10 uA
XPCO  nb   pcb  o1   VDD sg13_hv_pmos w=20u l=3u  ng=2 ; its cascode: line regulation and supply rejection
XPS   s1   kick VDD  VDD sg13_hv_pmos w=2u l=10u       ; sense copy: 1/10 of a unit, about 1 uA
XPCS  sense pcb s1   VDD sg13_hv_pmos w=2u l=3u        ; cascoded too, so a cascode-off state reads no current
.ends rudbias_core
