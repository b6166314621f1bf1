rudbias core_linereg: DC line regulation of the core's nb copy, supply 3.0 to 3.6 V, core alone
* The core (the drawn and extracted rudbias_core under signoff, or its schematic) is loaded as in the IP:
* nb sources into a diode-connected sg13_hv_nmos w=12u l=10u like master_n, read by a 0 V meter; sense
* sources into a diode-connected sg13_hv_nmos w=1.2u l=10u like the start-up block's sense input.
* Start-up: the core alone has a stable zero state, so a real device kicks it: an sg13_hv_nmos pulls kick
* to VSS from 2 us to 4 us (its gate driven through 10 kohm with 100 ns edges), then releases it, as the
* start-up block does. No .ic, no uic.
* The supply ramps from 0 to 3.0 V in 1 us, then steps to 3.3 V and 3.6 V (0.5 us edges); the nb current
* is averaged over the last 5 us of each 30 us plateau. This bench sweeps the specified supply range at
* each corner's process and temperature, so it does not use {vdd}.
* Prints nb_pct_per_v = (I(3.6) - I(3.0)) / I(3.3) / 0.6 V x 100, and the nb current at 3.0/3.3/3.6 V.
.include ip/rudbias_core.sp
.options method=gear reltol=1e-4
Vdd VDD 0 pwl(0 0 1u 3.0 35u 3.0 35.5u 3.3 65u 3.3 65.5u 3.6 95u 3.6)
Xdut VDD 0 nb kick sense rudbias_core
* master_n-like load on nb, and the start-up block's sense diode on sense
Vnb nb nbm 0
Xmn nbm nbm 0 0 sg13_hv_nmos w=12u l=10u
Xms sense sense 0 0 sg13_hv_nmos w=1.2u l=10u
* the kick: a pull on kick that releases
Vgk gkd 0 pwl(0 0 2u 0 2.1u 3.0 4u 3.0 4.1u 0)
Rgk gkd gk 10k
Xkick kick gk 0 0 sg13_hv_nmos w=1u l=1u
.control
set num_threads=1
save i(Vnb) v(kick)
tran 20n 95u
unlet i30 i33 i36
meas tran i30 avg i(Vnb) from=30u to=35u
meas tran i33 avg i(Vnb) from=60u to=65u
meas tran i36 avg i(Vnb) from=90u to=95u
if i33 < 1e-6
  echo "ERROR: the core did not start (nb current below 1 uA at 3.3 V): no figure"
else
  let lr = 100*(i36 - i30)/i33/0.6
  let ua30 = i30*1e6
  let ua33 = i33*1e6
  let ua36 = i36*1e6
  echo "nb_pct_per_v = $&lr"
  echo "inb_3v0_ua = $&ua30"
  echo "inb_3v3_ua = $&ua33"
  echo "inb_3v6_ua = $&ua36"
end
.endc
.end
