* rudbias step guide for the whole-circuit benches (a bench element connected to nothing of the IP): a
* 1 mV triangle into 1 Mohm whose corners are breakpoints every 20 ns over the first 1.2 us, so that the
* solver crosses the supply ramp in steps of at most 20 ns and grows its steps freely afterwards. With the
* benches' own largest steps (200 ns to 1 us) the ramp was crossed in a few steps, and at tt and ss_cold
* ripple, atest, pair and atestmc stopped there with 'timestep too small' at the VDD bond though no node
* left the rails in 1 ns-step reruns (docs/failures.md).
* The guide was first a pulse train with 2 ns edges (removed; the start-up bench has its own ramp): after
* each breakpoint ngspice cuts the step to a tenth of the gap to the next one, so its four corners per
* 20 ns (two of them 2 ns apart) held the step near 0.2 ns and cost about 23 steps a period, 1,390 of the
* 2,290 time points of a 120 us line-regulation run and about 110 s of its 160 s (tt). A triangle has one
* corner every 20 ns and no short gap: about 7 steps a period over the ramp (design review E5).
Vguide guide 0 PWL(
+ 0n 0 20n 1m 40n 0 60n 1m 80n 0 100n 1m 120n 0 140n 1m
+ 160n 0 180n 1m 200n 0 220n 1m 240n 0 260n 1m 280n 0 300n 1m
+ 320n 0 340n 1m 360n 0 380n 1m 400n 0 420n 1m 440n 0 460n 1m
+ 480n 0 500n 1m 520n 0 540n 1m 560n 0 580n 1m 600n 0 620n 1m
+ 640n 0 660n 1m 680n 0 700n 1m 720n 0 740n 1m 760n 0 780n 1m
+ 800n 0 820n 1m 840n 0 860n 1m 880n 0 900n 1m 920n 0 940n 1m
+ 960n 0 980n 1m 1000n 0 1020n 1m 1040n 0 1060n 1m 1080n 0 1100n 1m
+ 1120n 0 1140n 1m 1160n 0 1180n 1m 1200n 0)
Rguide guide 0 1meg
