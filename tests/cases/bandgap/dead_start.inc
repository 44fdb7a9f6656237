* Start from ramped supplies
* Skip the direct Newton solve and gmin stepping, and find the operating point by ramping the supplies
* from zero. The core has no start-up circuit, so it stays in its zero-current state.
.options noopiter gminsteps=0 srcsteps=0
