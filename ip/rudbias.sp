* rudbias: bias-current generator of the 2 GHz receive front end, IHP SG13G2, sg13_hv MOS, 3.0 to 3.6 V.
* Top cell: wiring only. Blocks, one a file: rudbias_startup, rudbias_core, rudbias_filter (twice),
* rudbias_mirrors (masters, feeder, outputs, replicas in one array), rudbias_mux, rudbias_dec, and
* rudbias_decap (the damped decoupling of VDD and VDDD against their bonds).
* Signal conventions between blocks:
*   nb      master_n's gate and drain node; the core's cascoded copy of Iref is sourced into it
*   pb      master_p's gate and drain node; the feeder (NMOS, on nb) sinks its current from it
*   nbf/pbf filtered gate lines of the sinks and sources (rhigh + cap_cmim, cap to each family's rail)
*   kick    the core node that the start-up circuit pulls down while the core's copy reads no current
*   sense   the core's small sourced copy, read by the start-up circuit
*   msn/msp master_n's (sunk) and master_p's (sourced) small copies, read by the start-up circuit
*   settle  high (settle_b low) from the kick until both masters flow plus a hold: filter bypass closed
*   rep0..7 one-tenth replicas in SEL order (0..3 ISNK50_0..3, 4 ISNK100, 5 ISRC50, 6..7 ISRC20_0..1)
*   en0..7  one-hot enables on VDDD from the decoder; the mux level-shifts them to VDD
*   settle_b also holds every mux channel deselected until the start-up block releases the IP
.subckt rudbias VDD VSS VDDD TEST_EN SEL0 SEL1 SEL2 ATEST ISNK50_0 ISNK50_1 ISNK50_2 ISNK50_3 ISNK100
+ ISRC50 ISRC20_0 ISRC20_1
Xstart VDD VSS sense kick nb msn msp pb settle settle_b rudbias_startup
Xcore VDD VSS nb kick sense rudbias_core
Xfn nb nbf VSS VDD VSS settle settle_b rudbias_filter
Xfp pb pbf VDD VDD VSS settle settle_b rudbias_filter
Xmir VDD VSS nb pb nbf pbf msn msp ISNK50_0 ISNK50_1 ISNK50_2 ISNK50_3 ISNK100 ISRC50 ISRC20_0 ISRC20_1
+ rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7 rudbias_mirrors
Xmux VDD VSS VDDD settle_b en0 en1 en2 en3 en4 en5 en6 en7 rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7 ATEST rudbias_mux
Xcap VDD VSS VDDD rudbias_decap
Xdec VDDD VSS TEST_EN SEL0 SEL1 SEL2 en0 en1 en2 en3 en4 en5 en6 en7 rudbias_dec
.ends rudbias
