* rudbias_decap: on-die decoupling of rudbias's two supplies, IHP SG13G2, damped against the bonds.
* Ports:
*   VDD, VSS  the analog supply (3.0 to 3.6 V)
*   VDDD      the decoder's 1.2 V supply (its return is VSS)
* Why: each supply comes in through a bond of 1 nH and 0.1 ohm onto a pad of 0.3 pF (the plan's package,
* architecture section 5). Undamped, that tank rings near 9 GHz with a Q of some hundreds at every edge
* of the decoder, the mux's sequencer or a replica switching onto ATEST, and the ring is what the die's
* nodes then carry for the next few hundred nanoseconds. Each capacitor below moves the tank's resonance
* down (to about 1.1 GHz on VDD, 1.6 GHz on VDDD) and its series resistor is near the tank's own
* impedance sqrt(L/C) (7 and 10 ohm; the rsil below reads about 6 and 12 ohm with their heads, from an
* .ac of this block at 1 GHz, typical), so the ring is damped within a cycle or two.
* Neither carries DC current; at 1 MHz (the rejection's frequency) the 20 pF is 8 kohm against the
* bond's 6 mohm, so it does not touch the supply rejection measured through the VDD bond.
* Area: cmim at about 1.5 fF/um2 (the filters' 75 um x 75 um is 8.5 pF): 115 um x 115 um and 81 um x 81 um.
.subckt rudbias_decap VDD VSS VDDD
* --- VDD: 20 pF with about 6 ohm; sqrt(1 nH / 20 pF) = 7.1 ohm
XCA  va   VSS  cap_cmim w=115u l=115u      ; ~20 pF, top plate through the damping resistor to VDD
XRA  VDD  va   VSS rsil w=4u l=2u          ; rsil 7 ohm/sq, half a square plus its heads: ~6 ohm
* --- VDDD: 10 pF with about 12 ohm; sqrt(1 nH / 10 pF) = 10 ohm
XCD  vd   VSS  cap_cmim w=81u l=81u        ; ~10 pF
XRD  VDDD vd   VSS rsil w=2u l=2u          ; one square plus its heads: ~12 ohm
.ends rudbias_decap
