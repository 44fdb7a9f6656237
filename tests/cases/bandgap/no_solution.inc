* Node fed by a current that no voltage balances
* The node equation 1 + v^2 = v / 1 Ohm has no real root, so Newton and the transient operating
* point fail from any start. Gmin and source stepping are switched off so the run fails at once.
.options gminsteps=0 srcsteps=0
bfeed 0 stuck i = 1 + v(stuck) * v(stuck)
rload stuck 0 1
