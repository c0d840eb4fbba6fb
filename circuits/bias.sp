.subckt bias vdda vss pd pdb vbn vcn vcp

* BETA MULTIPLIER
XMPR vp vp vdda vdda sg13_hv_pmos w=16u l=4u  $ l=4u for matching and output resistance
XMPCOPY vbn vp vdda vdda sg13_hv_pmos w=16u l=4u  $ equal to XMPR for a 1:1 loop
XMND vbn vbn vss vss sg13_hv_nmos w=16u l=4u  $ eight 2u/4u units, so a unit on vbn sinks an eighth
XMNR vp vbn ref_source vss sg13_hv_nmos w=64u l=4u  $ four times the width of XMND
XRREF ref_source vss vss rppd w=2u l=92u  $ length sets Iu = 1.00 uA in the startup bench at tt, schematic

* CASCODE LEVELS
XMPCN vcn vp vdda vdda sg13_hv_pmos w=4u l=4u  $ a quarter of the reference current
XMNCN vcn vcn vss vss sg13_hv_nmos w=1u l=14u  $ l=14u gives vcn = 1.42 V in the startup bench at tt, schematic
XMNCP vcp vbn vss vss sg13_hv_nmos w=4u l=4u  $ a quarter of the reference current
XMPCP vcp vcp vdda vdda sg13_hv_pmos w=1u l=9u  $ l=9u gives vcp = vdda - 1.82 V in the startup bench at tt, schematic

* START-UP
* The sense node started is pulled up by an eighth of the reference current against a weak sink,
* so the injector runs while the reference is below about 2 uA: after a supply ramp, after
* power-down, and after a collapse of the loop. The sink also gives the node a DC level.
* A long sink gated from vdda or pdb couples their edges into started and holds the injector
* off, so the sink is a PMOS with its gate on vss, in a well of its own on started.
XMSENSE started vp vdda vdda sg13_hv_pmos w=2u l=4u  $ an eighth of the reference current is enough to pull the node up
XMSINK vss vss started started sg13_hv_pmos w=0.3u l=100u  $ 0.27 to 0.31 uA at the corners, under half the sense copy at every crossing
XMHOLD vss started vss vss sg13_hv_nmos w=5u l=5u  $ gate area large against the injector gate, so vdda ramps couple little in
XMCLEAR started pd vss vss sg13_hv_nmos w=1u l=1u  $ small, only discharges the hold gate
XMGATE start_supply pd vdda vdda sg13_hv_pmos w=1u l=1u  $ four times the injector's W/L, so it drops little
XMINJECT vbn started start_supply vdda sg13_hv_pmos w=1u l=4u  $ l=4u keeps the injection within a few times the loop current

* POWER-DOWN
XMOFFN vbn pd vss vss sg13_hv_nmos w=1u l=0.45u  $ minimum length, leakage only
XMOFFC vcn pd vss vss sg13_hv_nmos w=1u l=0.45u  $ minimum length, leakage only
XMOFFP vp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u  $ minimum length, leakage only
XMOFFV vcp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u  $ minimum length, leakage only

.ends bias
