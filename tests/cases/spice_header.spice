* Header for the runner's tests: what signoff's header gives a deck, here a
* supply parameter only.
.param vdd=1.8
