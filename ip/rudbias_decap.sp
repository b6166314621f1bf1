* rudbias_decap: damped on-die decoupling of the two supplies against their bonds (1 nH, 0.1 ohm, 0.3 pF pad)
* Ports: VDD, VSS (analog supply); VDDD (the decoder's 1.2 V supply, its return VSS)
.subckt rudbias_decap VDD VSS VDDD
* VDD, at 1 GHz (bench decap, tt): 19.9 pF, 5.8 ohm; resonance with the bond 1.12 GHz; sqrt(L/C) 7.1 ohm
XRA  VDD  va   VSS rsil w=4u l=2u          ; half a square and its heads; one for the three units
XCA1 va   VSS  cap_cmim w=66.4u l=66.4u    ; 6.6 pF; three units: MIM.g allows 75 um x 75 um a device
XCA2 va   VSS  cap_cmim w=66.4u l=66.4u
XCA3 va   VSS  cap_cmim w=66.4u l=66.4u
* VDDD, at 1 GHz: 9.9 pF, 11.5 ohm; resonance with the bond 1.58 GHz; sqrt(L/C) 10 ohm
XRD  VDDD vd   VSS rsil w=2u l=2u
XCD1 vd   VSS  cap_cmim w=57.3u l=57.3u    ; 4.9 pF
XCD2 vd   VSS  cap_cmim w=57.3u l=57.3u
.ends rudbias_decap
