* Whole-channel solver options
* KLU and loose truncation and convergence tolerances cut the run time several-fold,
* and the start from zero skips an operating point that needs minutes of gmin stepping.
* Device bypass stays off: with it the summing nodes walked by 2 mV a frame and the
* output grew a chop-rate oscillation that runs without it do not show.
.option klu trtol=40 xtrtol=40 reltol=2e-3
