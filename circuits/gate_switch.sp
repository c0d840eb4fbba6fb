.subckt gate_switch a b en enb vdda vss
XMN a en b vss sg13_hv_nmos w=5u l=0.45u ng=2  $ about 1 kOhm with the PMOS up to 1.9 V at 3.0 V, so the source degeneration stays near 1 mV
XMP a enb b vdda sg13_hv_pmos w=10u l=0.4u ng=2  $ twice the NMOS width, carries the top of the range
.ends gate_switch
