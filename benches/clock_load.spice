* clock_load.spice    The rest of the converter on the clock generator's outputs
*
* The clock generator is sized for eleven stages and the flash on long trunks.
* Unloaded, its outputs switched in 30 ps and rang 0.14 V over vdd, which no
* stage of the converter sees. Each net carries the converter's trunk estimate
* and the stages that the stress bench leaves out (all but stage 1 with its
* calibration DAC and stage 2), lumped from the effective charge per rising
* edge of the whole converter less that of the stress bench. The residue and
* startup benches also leave out the stage-1 calibration DAC, which would add
* under 10 fF to p1 and p1b.
cl_p1    p1    0  645f
cl_p1b   p1b   0  120f
cl_p1e   p1e   0  295f
cl_p2    p2    0  605f
cl_p2b   p2b   0  70f
cl_p2e   p2e   0  260f
cl_so    so    0  300f
cl_se    se    0  300f
