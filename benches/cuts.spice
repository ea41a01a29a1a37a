* Loop cuts of the macro
* Typed out by benches/make_cuts.py from cells/quasibandgap.spice; edit the top level.

.subckt quasibandgap_pg_cut VDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF PG_OA PG
XPDCTL VDD VSS PD VDD KICK PD_B PD_BUF HOLDX RB qbg_pdctl
XCORE VDD VSS PD_BUF PG VCP A B E D1 D2 TAIL IB_BUF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 qbg_core
XOPAMP VDD VSS D1 D2 TAIL PG_OA VCP PD_B qbg_opamp
XSTART VDD VSS A B PG D1 D2 PD_BUF PD_B KICK STARTED qbg_startup
XTRIM VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCORE qbg_trim
XBUF VDD VSS VCORE VREF VREF IB_BUF PD_BUF PD_B RB STARTED qbg_buffer
.ends quasibandgap_pg_cut

.subckt quasibandgap_fb_cut VDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF FB
XPDCTL VDD VSS PD VDD KICK PD_B PD_BUF HOLDX RB qbg_pdctl
XCORE VDD VSS PD_BUF PG VCP A B E D1 D2 TAIL IB_BUF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 qbg_core
XOPAMP VDD VSS D1 D2 TAIL PG VCP PD_B qbg_opamp
XSTART VDD VSS A B PG D1 D2 PD_BUF PD_B KICK STARTED qbg_startup
XTRIM VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCORE qbg_trim
XBUF VDD VSS VCORE FB VREF IB_BUF PD_BUF PD_B RB STARTED qbg_buffer
.ends quasibandgap_fb_cut
