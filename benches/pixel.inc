* Pixel model and column bias

* The pixel source follower (W 1 um, L 0.5 um) drives the column line PIX, with a
* 4 uA column bias and 1.5 pF of line. The floating diffusion FD and the pixel supply
* come from the bench, so the channel's VDD carries the channel's current alone.
.subckt kavcol_pixel VPIX VSS FD PIX
xfollower VPIX FD PIX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xcolumn PIX bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcolumn_diode bias bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
icolumn VPIX bias 4u
ccolumn PIX VSS 1.5p
.ends
