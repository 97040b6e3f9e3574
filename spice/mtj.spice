* MTJ bench model
* Two-state resistor with the oxide-thickness and radius spread of the specification:
*   R = R0 (1 + dt/tox0) / (1 + dr)^2 exp(K2 dt),  tox0 = 0.85 nm, K2 = 0.6483 /nm
* state 0 is parallel (4 kOhm, bit 0), state 1 antiparallel (10 kOhm, bit 1).
* dt is the oxide-thickness deviation in nm (sigma 0.085), dr the relative radius
* deviation (sigma 0.1). A bench that needs one value (screen cases) sets r directly.

.subckt mtj top bottom state=0 dt=0 dr=0 r=0
.param rnom = {state > 0.5 ? 10e3 : 4e3}
.param rspread = {rnom * (1 + dt/0.85) / ((1 + dr) * (1 + dr)) * exp(0.6483 * dt)}
rj top bottom {r > 0 ? r : rspread}
.ends mtj
