* por: supply detector trips, current, wake-up time and power-down leakage
.include cells/qbg_por.spice

* Supply through 10 Ohm, from two stacked sources so that each run has its own waveform.
* main = 1: up to the corner's supply with PD high, wake at 100 us, fall to 0.85 V and rise
* again over 2 ms each, then on to 1.32 V. ramp = 1: rise from 0 V over {rise} with PD low.
.param main = 1
.param ramp = 0
.param rise = 20u
Vmain sup mid pwl(0 0 20u {main*vdd} 200u {main*vdd} 2.2m {main*0.85} 2.3m {main*0.85}
+ 4.3m {main*vdd} 4.4m {main*1.32})
Vramp mid 0 pwl(0 0 {rise} {ramp*vdd})
Vsense sup feed 0
Rsup feed vdd 10

* PD through 1 kOhm with 10 ns edges, high until 100 us in the main run
Vpd pdsrc 0 pwl(0 0 20u {main*vdd} 100u {main*vdd} 100.01u 0)
Rpd pdsrc pd 1k

XDUT vdd 0 pd ok qbg_por

* logic load, one small inverter on its own feed, so that Vsense carries qbg_por alone
Rload sup vload 10
XLN okb ok 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLP okb ok vload vload sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

.control
save v(vdd) v(ok) v(pd) i(vsense)

* Run the main sequence
* OK and PD are read against half the supply. Every measure starts from a value that no
* event gives, because a measure that finds nothing keeps the value it had.
tran 10n 4.6m 0 1u
let ok_ratio = v(ok) / (v(vdd) + 1e-3)
let pd_ratio = v(pd) / (v(vdd) + 1e-3)
let i_sleep = 1e9
let t_pd = 1e9
let t_high = 1e9
let i_run = 1e9
let trip_fall_v = 1e9
let trip_rise_v = 1e9
let i_top = 1e9
meas tran i_sleep avg i(vsense) from=60u to=100u
meas tran t_pd when pd_ratio=0.5 fall=1 from=90u
meas tran t_high when ok_ratio=0.5 rise=1 from=100u
meas tran i_run avg i(vsense) from=150u to=200u
meas tran trip_fall_v find v(vdd) when ok_ratio=0.5 fall=1 from=200u
meas tran trip_rise_v find v(vdd) when ok_ratio=0.5 rise=1 from=2.2m
meas tran i_top avg i(vsense) from=4.5m to=4.6m

* Fail the run on a measure that found no event
foreach name i_sleep t_pd t_high i_run trip_fall_v trip_rise_v i_top
  if $name = 1e9
    echo "error: por: the measure $name found no event"
  end
end

* Work out the figures
let i_pd_na = i_sleep * 1e9
let t_ok_us = (t_high - t_pd) * 1e6
let hyst_mv = (trip_rise_v - trip_fall_v) * 1e3
let i_on_ua = i_run * 1e6
let i_on_max_ua = i_top * 1e6
let rise_limit = trip_rise_v - 5e-3
print i_pd_na t_ok_us hyst_mv i_on_ua i_on_max_ua

* Ramp from 0 V over 20 us with PD low
* OK must stay below 0.15 V (half the lowest supply of the window) from 0.3 to 0.8 V, and
* rise no earlier than 5 mV below the rising trip of the main run.
alterparam main = 0
alterparam ramp = 1
alterparam rise = 20u
reset
tran 2n 60u 0 0.1u
let ok_ratio = v(ok) / (v(vdd) + 1e-3)
let t_low20 = 1e9
let t_mid20 = 1e9
let ramp20_low_max_v = 1e9
let ramp20_ok_v = 1e9
meas tran t_low20 when v(vdd)=0.3 rise=1
meas tran t_mid20 when v(vdd)=0.8 rise=1
meas tran ramp20_low_max_v max v(ok) from=$&t_low20 to=$&t_mid20
meas tran ramp20_ok_v find v(vdd) when ok_ratio=0.5 rise=1
foreach name t_low20 t_mid20 ramp20_low_max_v ramp20_ok_v
  if $name = 1e9
    echo "error: por: the measure $name found no event"
  end
end
if ramp20_low_max_v > 0.15
  echo "error: por: OK reached $&ramp20_low_max_v V at 0.3 to 0.8 V of supply on the 20 us ramp"
end
if tran1.trip_rise_v < 1e9 & ramp20_ok_v < tran1.rise_limit
  echo "error: por: OK rose at $&ramp20_ok_v V on the 20 us ramp, below the rising trip"
end

* Ramp from 0 V over 10 ms with PD low
alterparam rise = 10m
reset
tran 1u 10.2m 0 2u
let ok_ratio = v(ok) / (v(vdd) + 1e-3)
let t_low10m = 1e9
let t_mid10m = 1e9
let ramp10m_low_max_v = 1e9
let ramp10m_ok_v = 1e9
meas tran t_low10m when v(vdd)=0.3 rise=1
meas tran t_mid10m when v(vdd)=0.8 rise=1
meas tran ramp10m_low_max_v max v(ok) from=$&t_low10m to=$&t_mid10m
meas tran ramp10m_ok_v find v(vdd) when ok_ratio=0.5 rise=1
foreach name t_low10m t_mid10m ramp10m_low_max_v ramp10m_ok_v
  if $name = 1e9
    echo "error: por: the measure $name found no event"
  end
end
if ramp10m_low_max_v > 0.15
  echo "error: por: OK reached $&ramp10m_low_max_v V at 0.3 to 0.8 V of supply on the 10 ms ramp"
end
if tran1.trip_rise_v < 1e9 & ramp10m_ok_v < tran1.rise_limit
  echo "error: por: OK rose at $&ramp10m_ok_v V on the 10 ms ramp, below the rising trip"
end
.endc
.end
