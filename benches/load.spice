* VREF load
.subckt vref_load VREF VSS
XCL VREF VSS cap_cmim w=81.6u l=81.6u
XRL VREF VSS VSS rhigh w=1u l=141u
.ends vref_load
