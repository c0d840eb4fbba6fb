# Slice layout against its schematic

The first LVS run of the drawn slice found two more NMOS, one more PMOS and one more net than the schematic.

- The switch's two NMOS fingers share src in the middle stripe, and their outer stripes are both vcom. Only the right-hand stripe was taken to the vcom rail, and the left one reached only the PMOS's left stripe, so vcom was split in two. We now take the left stripes to the sink island's vcom column beside them.
- The input device's dummies had their gates on vss and both sides on src. LVS kept them as devices, since their gate was on another net. We moved the dummies' gates to src, so gate, source and drain share one net, and LVS drops them. They still carry nothing, since their gate-source voltage is zero.

After both changes the layout matched, with 38 devices and 10 ports.
