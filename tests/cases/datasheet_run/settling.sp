* run at tt, 1.8 V, 27 C
.option seed=1 klu trtol=1
.temp 27
.param vdd=1.8
.include cells.spice
* SIECAR settling, a stand-in deck for the datasheet tests
.param vdd=1.5
.param vdd=1.8
.end
