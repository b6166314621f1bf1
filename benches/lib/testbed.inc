* rudbias test bed with the first step guide, for the start-up bench (benches/startup.sp): the test bed
* itself is benches/lib/testbed_base.inc (read in here, unchanged). The other whole-circuit benches take
* testbed_base.inc with the cheaper guide of benches/lib/guide.inc, which gives the same 20 ns largest step
* over the ramp without this one's 2 ns edges (design review E5; runs and costs in the CI cost document).
.include testbed_base.inc
* Step guide (a bench element connected to nothing of the IP): a 1 mV pulse train into 1 Mohm whose edges
* are breakpoints every 20 ns for the first 1.2 us, so that the solver crosses the supply ramp in steps
* of at most 20 ns and grows its steps freely afterwards. With the benches' own largest steps (200 ns to
* 1 us) the ramp was crossed in a few steps, and at tt and ss_cold ripple, atest, pair and atestmc stopped
* there with 'timestep too small' at the VDD bond though no node left the rails in 1 ns-step reruns.
Vguide guide 0 PULSE(0 1m 0 2n 2n 8n 20n 60)
Rguide guide 0 1meg
