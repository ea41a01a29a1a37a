* qbg_pdctl: power-down drivers and the output hold
.subckt qbg_pdctl VDD VSS PD KICK PD_B PD_BUF HOLD REL

* inverter to PD_B
* Minimum L for the NMOS (lowest leakage in this kit). The PMOS is off with VDD across it
* in power-down, so it has L 0.5, which leaks a third of L 0.2 (1.0 nA at fast_hot).
XMN1 PD_B PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP1 PD_B PD VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* inverter to PD_BUF, L 0.2 for the PMOS, which is on in power-down
XMN2 PD_BUF PD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP2 PD_BUF PD_B VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* hold count: TM held at VSS in power-down and while the start-up kicks
XMTR TM KICK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* count: a long PMOS with VDD across its gate charges TM once the kick has let go, and the
* count ends when TM reaches a PMOS threshold below VDD. The charge current and that swing
* both grow with VDD and fall with the PMOS threshold, so the count is about 10 us at every
* corner instead of tracking the core current, which is largest where the loop is slowest.
XMTC NTC PD_BUF VDD VDD sg13_lv_pmos w=0.15u l=100u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMTS TM KICK NTC VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCT TM VSS cap_cmim w=17u l=17u

* detector: a strong PMOS against a weak NMOS, so that HOLDX falls near VDD - |VTP|
XMDP HOLDX TM VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMDN HOLDX TM VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* HOLD and REL, with edges of a few hundred ns: a sharp edge here stopped power-up
* transients with a time step too small (dc bench, typical, mismatch samples)
XMLN REL HOLDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMLP REL HOLDX VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMHN HOLD REL VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMHP HOLD REL VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* wire loads
XWPDB PD_B VSS cparasitic c=10f
XWPDBUF PD_BUF VSS cparasitic c=10f
XWTM TM VSS cparasitic c=10f
XWREL REL VSS cparasitic c=10f
XWHOLD HOLD VSS cparasitic c=10f

.ends qbg_pdctl
