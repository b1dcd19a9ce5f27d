* Whole-channel solver options
* KLU and loose truncation and convergence tolerances, with device bypass, cut the
* run time several-fold. On a settled +0.5 FS window they agree with ngspice's
* default tolerances within 0.1 % of full scale (make accuracy). The start from zero
* skips an operating point that needs minutes of gmin stepping.
.option klu trtol=40 xtrtol=40 reltol=2e-3 bypass=1
