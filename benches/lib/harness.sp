* rudbias bench harness: package, output loads, modem aggressor (plan: architecture, section 5).
* Bench elements, not part of the IP. Node 0 is the board ground.

* One bond wire with its pad: 1 nH + 0.1 ohm from the package side PKG to the die pad DIE,
* 0.3 pF of pad capacitance at the die side.
.subckt rb_bond PKG DIE
Lb PKG mid 1n
Rb mid DIE 0.1
Cpad DIE 0 0.3p
.ends rb_bond

* Output wire to the stage it feeds, on the same die: 100 ohm with 50 fF at each end to the substrate,
* REF (the die VSS node, not the board).
.subckt rb_wire A B REF
Rw A B 100
Ca A REF 50f
Cb B REF 50f
.ends rb_wire

* The modem's aggressor: eight sg13g2 inverters, each switching 1 pF (8 pF, about 1 mA from 1.2 V at
* 100 MHz), on their own bonded 1.2 V rail with 200 pF of on-die decoupling, and their ground on the
* die VSS node that the IP's ground bond also carries. IN is the bench's clock, a pulse against board
* ground; the modem's clock driver sits on the die, so Ein repeats v(IN) above the die VSS node VSSD and
* drives the inputs through 50 ohm. The gate-charge current of each edge thus returns through VSSD, as
* on the die, and not through the board and every bond (a board-referenced drive rang the whole die
* against the board at about 7 GHz, through the pads' 0.3 pF and the bonds' 1 nH).
.subckt rb_aggressor VDDM_PKG VSSD IN
Xbm VDDM_PKG vddm rb_bond
Cdec vddm VSSD 200p
Ein in_drv VSSD IN 0 1
Rsrc in_drv in_d 50
Xi0 y0 in_d vddm VSSD sg13g2_inv_4
Xi1 y1 in_d vddm VSSD sg13g2_inv_4
Xi2 y2 in_d vddm VSSD sg13g2_inv_4
Xi3 y3 in_d vddm VSSD sg13g2_inv_4
Xi4 y4 in_d vddm VSSD sg13g2_inv_4
Xi5 y5 in_d vddm VSSD sg13g2_inv_4
Xi6 y6 in_d vddm VSSD sg13g2_inv_4
Xi7 y7 in_d vddm VSSD sg13g2_inv_4
C0 y0 VSSD 1p
C1 y1 VSSD 1p
C2 y2 VSSD 1p
C3 y3 VSSD 1p
C4 y4 VSSD 1p
C5 y5 VSSD 1p
C6 y6 VSSD 1p
C7 y7 VSSD 1p
.ends rb_aggressor
