* wavetherm timing capacitor and reset switch
.subckt wt_ramp VSS RAMP RST
XC RAMP VSS cap_cmim w=49u l=49u                                                       ; 3.6 pF, about 13 us period at 1 V
XMR RAMP RST VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; a few hundred ohms, 1 ns time constant
.ends wt_ramp
