* Switch core: both drivers, both stacks, vdrv decoupling
.include spice/drv.spice
.include spice/sw.spice
.subckt core inp inn drv_en_p drv_en_n lim_p lim_n dp dn vdrv vss

* P SIDE
xdrvp inp drv_en_p lim_p gp vdrv vss drv
xswp gp dp vdrv vss sw

* N SIDE
xdrvn inn drv_en_n lim_n gn vdrv vss drv
xswn gn dn vdrv vss sw

* VDRV DECOUPLING
* 40 pF holds the rail within about 0.1 V over one carrier cycle of driver current;
* eight 80 x 40 um plates, because the kit's MIM is at most 5625 um2 a device
xdec1 vdrv vss cap_cmim w=80u l=40u
xdec2 vdrv vss cap_cmim w=80u l=40u
xdec3 vdrv vss cap_cmim w=80u l=40u
xdec4 vdrv vss cap_cmim w=80u l=40u
xdec5 vdrv vss cap_cmim w=80u l=40u
xdec6 vdrv vss cap_cmim w=80u l=40u
xdec7 vdrv vss cap_cmim w=80u l=40u
xdec8 vdrv vss cap_cmim w=80u l=40u
.ends core
