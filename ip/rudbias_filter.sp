* rudbias_filter: RC filter of one mirror gate line, used twice (sink line nb -> nbf with RAIL = VSS,
* source line pb -> pbf with RAIL = VDD), so the filtered gate moves with its mirrors' source rail.
* tau = (R + 1/gm of the master) (C_cmim + C_line): C_line is the gate capacitance of the line's mirror
* devices (about 26 pF of NMOS gates on nbf, about 10 pF of PMOS gates on pbf); benches/blocks/filter.sp
* reads about 2.0 us on nbf and 2.5 us on pbf at tt with the bypass open.
* settle high / settle_b low closes the bypass across the resistor for start-up (review R1).
.subckt rudbias_filter IN OUT RAIL VDD VSS settle settle_b
* R: rhigh 1360 ohm/sq, w=1u l=13u: about 19 kohm, in series with the master's own 1/gm (about 26 kohm
*    at nb, 30 kohm at pb); body on RAIL (the line's quiet rail).
XR IN OUT RAIL rhigh w=1u l=13u
* C: cmim 75 um x 75 um, about 8.5 pF, top plate on the filtered line, bottom plate on the rail.
XC OUT RAIL cap_cmim w=75u l=75u
* Bypass: hv transmission gate; NMOS (gate settle) passes the sink line near VSS+1.1 V, PMOS (gate
* settle_b) passes the source line near VDD-1.25 V; w/l 3/0.5 each: a few kohm on for the device that
* is strongly on (well under R), and small junctions: the NMOS's on the source line couple pbf to VSS
* and the PMOS's on the sink line couple nbf to VDD (C_x / C_line, review R4), about 4 fF each.
XSN IN settle OUT VSS sg13_hv_nmos w=3u l=0.5u
XSP IN settle_b OUT VDD sg13_hv_pmos w=3u l=0.5u
.ends rudbias_filter
