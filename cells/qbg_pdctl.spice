* qbg_pdctl: power-down drivers, internal power-down and the output hold
.subckt qbg_pdctl VDD VSS PD OK KICK PD_B PD_BUF HOLDX RB

* stretch every power-down by about 1 us (0.6, 1.0 and 1.65 us at fast_hot, typical and
* slow_cold)
* YD falls within a few ns while PD is high, or when the supply detector trips after the
* release, and charges again through about 0.75 MOhm once both have let go, so that even a
* 10 ns PD pulse or a short dip gives an internal power-down long enough to discharge the
* core's nodes. A resistor, not a current source, charges YD, so that YD follows a supply
* ramp from about 0.5 V and the core starts with the ramp, not all at once later.
XMYP NYP PD VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XRYP NYP YD VSS rhigh w=0.5u l=275u
XMYN YD PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMYK YD OKB NYK VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMYR NYK REL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCYD YD VSS cap_cmim w=30u l=30u

* supply detector's level inverted
XMON OKB OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMOP OKB OK VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* inverter to PD_BUF, the internal power-down
* Its PMOS is on in power-down, its NMOS is off then and has minimum L for low leakage.
XMN2 PDBI YD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP2 PDBI YD VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* inverter to PD_B
* The PMOS is off with VDD across it in power-down, so it has L 0.5, which leaks a third of
* L 0.2 (1.0 nA at fast_hot).
XMN1 PDBBI PD_BUF VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP1 PDBBI PD_BUF VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* series resistors, about 200 kOhm into each line's gates, so that the whole macro is let go
* over about 0.1 us and not within one time step of a power-up transient
XRPB PDBI PD_BUF VSS rhigh w=0.5u l=74u
XRPBB PDBBI PD_B VSS rhigh w=0.5u l=74u

* hold count: TM held at VSS in power-down, while the start-up kicks and while the supply
* detector reads low
XMTR TM KICK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMTK TM OKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* count: a long PMOS with VDD across its gate charges TM once the kick has let go, and the
* count ends when TM reaches a PMOS threshold below VDD. The charge current and that swing
* both grow with VDD and fall with the PMOS threshold, so the count stays within 5.8 to 6.8 us
* over the corners instead of tracking the core current, which is largest where the loop is
* slowest.
XMTC NTC PD_BUF VDD VDD sg13_lv_pmos w=0.15u l=100u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMTS TM KICK NTC VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCT TM VSS cap_cmim w=17u l=17u

* count's end: a strong PMOS against a weak NMOS, so that HOLDX falls near VDD - |VTP|
XMDP HOLDX TM VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMDN HOLDX TM VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* REL, the count's end, rising over about 0.3 us
* With an unloaded inverter here REL switched within one 0.05 us step and a power-up
* transient stopped with a time step too small (tc bench, slow_cold, -10 C).
XMLN REL HOLDX VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLP REL HOLDX VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XCREL REL VSS cap_cmim w=8u l=8u

* release ramp: RB held at VSS while the start-up kicks, charged by a weak current once it
* has let go, and clamped one NMOS gate drive above VSS until the count ends
* Through the count the buffer's output follows RB as far as the clamp lets it (0.24 V at
* fast_hot, nothing at slow_cold), which brings its input pair towards its operating current
* early. After the count RB passes VCORE in 1.5 to 2.5 us, slow enough that the fast_hot
* core, whose loop is slowest, has rung out when the buffer reaches VCORE.
XMRC NRC PD_BUF VDD VDD sg13_lv_pmos w=0.15u l=80u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMRS RB KICK NRC VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRR RB KICK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRK RB OKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMCL RB RB NCL VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMCS NCL HOLDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCRB RB VSS cap_cmim w=14u l=14u

* wire loads
XWPDB PD_B VSS cparasitic c=10f
XWPDBUF PD_BUF VSS cparasitic c=10f
XWRB RB VSS cparasitic c=20f
XWTM TM VSS cparasitic c=10f
XWHOLDX HOLDX VSS cparasitic c=10f
XWREL REL VSS cparasitic c=10f

.ends qbg_pdctl
