* Switch core: both drivers, both stacks, vdrv decoupling
.include spice/drv.spice
.include spice/sw.spice
.subckt core inp inn drv_en_p drv_en_n dp dn vdrv vss

* P SIDE
xdrvp inp drv_en_p gp vdrv vss drv
xswp gp dp vdrv vss sw

* N SIDE
xdrvn inn drv_en_n gn vdrv vss drv
xswn gn dn vdrv vss sw

* VDRV DECOUPLING
* 40 pF holds the rail within about 0.1 V over one carrier cycle of driver current
xdec1 vdrv vss cap_cmim w=80u l=80u
xdec2 vdrv vss cap_cmim w=80u l=80u
xdec3 vdrv vss cap_cmim w=80u l=80u
xdec4 vdrv vss cap_cmim w=80u l=80u
.ends core
