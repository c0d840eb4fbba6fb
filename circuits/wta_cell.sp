.subckt wta_cell vin src vcom win share vbn pd vdda vss

* INPUT AND TAIL
XMIN diode vin src vss sg13_hv_nmos w=80u l=1u ng=8  $ inversion coefficient below 1 at the whole 4 uA, 0.8 mV sigma
XMTAIL vcom vbn vss vss sg13_hv_nmos w=1u l=4u ng=2  $ half a bias unit, 0.5 uA

* LOAD AND COMPARISON
* The sink is 2.2 tails, or 0.275 of the summed tail. That fraction needs the same lead
* with two enabled cells as with eight, a current ratio of sqrt(7).
XMLOAD diode diode vdda vdda sg13_hv_pmos w=8u l=2u ng=4  $ low V_SG keeps the input saturated at 2.4 V in
XMCOPY out diode vdda vdda sg13_hv_pmos w=8u l=2u ng=4  $ matches the load
XMSINK out vbn vss vss sg13_hv_nmos w=2.2u l=4u ng=4  $ 1.1 uA, l=4u for matching

* SHARE COMPARISON
* A tie of four to seven passing pixels splits the tail below the 1.1 uA sink, so no
* win line rises. share rises in every cell that carries at least 0.8 tails (0.4 uA),
* below the 0.57 uA of a seven-way tie, and the logic keeps the leftmost.
XMCOPY2 out2 diode vdda vdda sg13_hv_pmos w=8u l=2u ng=4  $ matches the load
XMSINK2 out2 vbn vss vss sg13_hv_nmos w=0.8u l=4u ng=2  $ 0.8 tails, 0.4 uA

* OUTPUTS
XMP1 outb out vdda vdda sg13_hv_pmos w=1u l=3u  $ long, out crosses slowly near a tie
XMN1 outb out vss vss sg13_hv_nmos w=0.5u l=4u  $ long, out crosses slowly near a tie
XMP2 win outb vdda vdda sg13_hv_pmos w=2u l=0.4u  $ drives one level shifter
XMN2 win outb vss vss sg13_hv_nmos w=1u l=0.45u  $ half the PMOS width
XMP3 out2b out2 vdda vdda sg13_hv_pmos w=1u l=3u  $ as XMP1
XMN3 out2b out2 vss vss sg13_hv_nmos w=0.5u l=4u  $ as XMN1
XMP4 share out2b vdda vdda sg13_hv_pmos w=2u l=0.4u  $ drives one level shifter
XMN4 share out2b vss vss sg13_hv_nmos w=1u l=0.45u  $ half the PMOS width

* POWER-DOWN
XMOFF out pd vss vss sg13_hv_nmos w=0.5u l=0.45u  $ the mirrors float with vbn at vss, so win is held low
XMOFF2 out2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds share low the same way

.ends wta_cell
