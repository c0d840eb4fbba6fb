.subckt comparator node obj objb vbn pd vdda vss

* FIRST STAGE
* The trip sits two PMOS gate-source drops below vdda, near 1.7 V at tt and 1.2 V at
* slow_cold, inside the range of both mirror outputs. A lower trip would leave a passing
* pixel's node further above it at slow_cold, where the PMOS follower needs amp at ground.
XMd1 s1 s1 vdda vdda sg13_hv_pmos w=8u l=0.5u ng=2  $ low V_SG, so the trip sits high
XMi1 amp node s1 s1 sg13_hv_pmos w=0.5u l=1u  $ small gate, light node, V_SG 0.9 V at 1 uA
XMs1 amp vbn vss vss sg13_hv_nmos w=2u l=4u  $ one bias unit, 1 uA, pulls amp down in about 30 ns
XMb1 s1 vbn vss vss sg13_hv_nmos w=0.3u l=4u  $ keeps the diode biased while amp sits at ground

* CLAMP
* The followers hold the node within about 0.3 V of the trip, and only the first
* stage's output swings. Near a tie both are off, so they add no offset.
* At a few tens of nA a follower's pole on the node falls below the first stage's unity
* gain, so a capacitor from amp to the node lets the node follow amp above that pole.
* A release into a uniform row charges that capacitor across amp's swing with I_eps/8
* alone, so it is no larger than the margin needs.
XMcn vdda amp node vss sg13_hv_nmos w=2u l=0.45u  $ sources the net current once the node falls
XMcp vss amp node vdda sg13_hv_pmos w=2u l=0.4u  $ sinks the net current once the node rises
XCfeedback amp node cap_cmim w=1.4u l=1.4u  $ 3.2 fF, 49 deg of clamp margin at tt with the light node

* SECOND STAGE
* A bias load puts this trip two PMOS drops below vdda, like the node's, in the middle of
* amp's swing at every corner.
XMd2 s2 s2 vdda vdda sg13_hv_pmos w=4u l=1u  $ diode, draws only while amp is low
XMi2 sq amp s2 s2 sg13_hv_pmos w=1u l=2u  $ its gate is part of amp's load, which the clamp margin needs
XMl2 sq vbn vss vss sg13_hv_nmos w=2u l=2u  $ about 2 uA, so amp need not cross the whole dead band

* OUTPUT INVERTERS
XMP3 objb sq vdda vdda sg13_hv_pmos w=1u l=1u  $ long, sq stops a diode drop below vdda
XMN3 objb sq vss vss sg13_hv_nmos w=1u l=0.45u  $ drives the gating switch's PMOS
XMP4 obj objb vdda vdda sg13_hv_pmos w=2u l=0.4u  $ drives the gating switch, the OR and a level shifter
XMN4 obj objb vss vss sg13_hv_nmos w=1u l=0.45u  $ half the PMOS width, trip near mid-rail

* POWER-DOWN
* vbn is at ground in power-down, so the node, amp and both diodes are held at vdda.
* Every stage and both followers then carry nothing, obj is low, and no node is left
* floating for the operating point.
XMpdp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.4u  $ local inverter, the slice has no pdb
XMpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u  $ local inverter
XMoffn node pdb vdda vdda sg13_hv_pmos w=1u l=0.4u  $ outruns a 16 uA unit output while the bank turns off
XMoffa amp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u  $ outruns the 1 uA unit while vbn falls
XMoffs1 s1 pdb vdda vdda sg13_hv_pmos w=0.5u l=0.4u  $ diode node
XMoffs2 s2 pdb vdda vdda sg13_hv_pmos w=0.5u l=0.4u  $ diode node
XMoffq sq pd vss vss sg13_hv_nmos w=0.5u l=0.45u  $ the bias load is off, so sq is held low

.ends comparator
