SIECAR tank bench: small-signal resonance of the tank with the coil, pad and driver drain
.include tank_pad.sp

* SUPPLY
Vsup vdd 0 {vdd}

* TANK, COIL AND LOADS
XDUT vdd tank siecar_tank
Lcoil vdd coil 1u
Rcoil coil tank 8.95
XPAD tank 0 siecar_tank_pad
Cdrain tank 0 0.06p ; driver drain estimate

* DRIVE
* A current source has the driver's high output impedance and leaves the
* tank's losses to the coil and the pad.
Idrive 0 tank dc 0 ac 1

* 5000 points a decade resolve the peak to 0.05%.
.ac dec 5000 20meg 40meg
.control
run
let zmag = mag(v(tank))
meas ac zpeak max zmag
meas ac fpeak max_at zmag
let zhalf = zpeak/sqrt(2)
meas ac flow when zmag=$&zhalf rise=1
meas ac fhigh when zmag=$&zhalf fall=1
let f0_mhz = fpeak/1e6
let q = fpeak/(fhigh - flow)
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
.endc
.end
