* qbg_pdctl: power-down drivers
.subckt qbg_pdctl VDD VSS PD PD_B PD_BUF

* Inverter to PD_B
* Minimum L for the NMOS (lowest leakage in this kit). The PMOS is off with VDD across it
* in power-down, so it has L 0.5, which leaks a third of L 0.2 (1.0 nA at fast_hot).
* Each edge into 50 fF stays under 5 ns.
XMN1 PD_B PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP1 PD_B PD VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Inverter to PD_BUF
* Its PMOS is on in power-down and off in operation, so it keeps L 0.2.
XMN2 PD_BUF PD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP2 PD_BUF PD_B VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Wire loads
XWPDB PD_B VSS cparasitic c=10f
XWPDBUF PD_BUF VSS cparasitic c=10f

.ends qbg_pdctl
