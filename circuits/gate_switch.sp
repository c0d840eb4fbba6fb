.subckt gate_switch a b en enb vbn vdda vss
XMN a en b vss sg13_hv_nmos w=5u l=0.45u ng=2  $ about 1 kOhm with the PMOS up to 1.9 V at 3.0 V, so the source degeneration stays near 1 mV
XMP a enb b vdda sg13_hv_pmos w=10u l=0.4u ng=2  $ twice the NMOS width, carries the top of the range
XMPARK a enb park vss sg13_hv_nmos w=0.3u l=0.45u  $ closes while the switch is open, so a always has a DC path
XMPARKSINK park vbn vss vss sg13_hv_nmos w=0.3u l=4u  $ 0.15 uA, below the 0.4 uA share sink, and off with vbn at vss in power-down
.ends gate_switch
