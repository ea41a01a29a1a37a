* leakage: terminal currents of every device with PD high
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* supply ramp through 10 Ohm
Vsup sup 0 pwl(0 0 20u {vdd})
Rsup sup vdd 10

* run, then PD high from 150 us, as in the powerdown bench
Vpd pdsrc 0 pwl(0 0 150u 0 150.01u {vdd})
Rpd pdsrc pd 1k
Vhigh high 0 pwl(0 0 20u {vdd})
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

.option klu

.control
save v(vref) i(vsup) i(vhigh) i(vpd)
tran 0.05u 400u 0 0.05u uic
meas tran vref_run avg v(vref) from=130u to=150u
meas tran vref_sleep max v(vref) from=300u to=400u
meas tran isup avg i(vsup) from=300u to=400u
meas tran isup_end find i(vsup) at=400u
meas tran ihigh_end find i(vhigh) at=400u
meas tran ipin_end find i(vpd) at=400u

* list every transistor and junction at the last time point
* Instance names are cut to 20 characters in the device line, and the model line below it
* holds the whole path. A PMOS is reported with the signs of an NMOS, so its terminal
* currents and voltages read negated.
set width=1000
show n : ide ige ise ibe vds vgs vsb w l
show q : ic ib ie is vbe

* print the supply current over the powerdown bench's window and at the last point, and the
* current that the PD and TRIM3 pins carry at the last point
if vref_run > 0.5 & vref_run < 0.7 & vref_sleep < 0.05
  let ipd_na = -isup*1e9
  let ipd_end_na = -isup_end*1e9
  let ipins_end_na = -(ihigh_end + ipin_end)*1e9
  print ipd_na ipd_end_na ipins_end_na
else
  echo "no figure: VREF was not alive before power-down or not held low in it"
end
.endc
.end
