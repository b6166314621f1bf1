two-pass test deck
.include benches/lib/harness.sp
V1 a 0 DC 1 PWL(0 0 1u 1)
R1 a 0 1k
.control
tran 10n 2u
* ==== pass 2: from pass 1's end state ====
op
.endc
.end
