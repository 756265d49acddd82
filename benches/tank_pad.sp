* TANK pad: the kit's analog pad with no diode to a supply, and ESD devices to VSS only
*
* TANK swings from about -0.3 V to twice VDD, so a pad with a diode to VDD
* (onset near 2.5 V) or to a 3.3 V rail (near 3.9 V) would clamp the tank.
* The pad is sky130_ef_io__analog_noesd_pad, whose core path is metal only,
* with its ESD put back as devices to VSS that stay off over the tank's swing.

.subckt siecar_tank_pad PAD VSS
Cpad PAD VSS 1p ; bond pad and its metal, estimate for the analog pad cell
XESD PAD VSS VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 W=17.5 L=0.55 nf=1 ad=10.15 as=10.15 pd=36.16 ps=36.16 ; grounded-gate clamp, 10.5 V drain rating
XDN VSS PAD sky130_fd_pr__diode_pw2nd_11v0 area=100 perim=40 ; clamps undershoot, off above -0.4 V; area in um2 and perim in um, as the kit model takes them
.ends siecar_tank_pad
