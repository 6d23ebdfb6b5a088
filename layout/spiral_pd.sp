* Load spiral, two-pin black box

* The predriver's schematic takes the spiral as this empty subcircuit in LVS.
* Its model is the pi model of the same name in build/spice/spirals.sp, which
* the simulator reads first.
.subckt spiral_pd p n
.ends spiral_pd
