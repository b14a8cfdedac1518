* lumped inductor models for the testbenches, never part of a signed-off cell
* each coil has a series resistance of w0 l / q, constant over frequency

.subckt ind a b l=100p q=15 f0=60g
L1 a 1 {l}
R1 1 b {6.283185307 * f0 * l / q}
.ends ind

* coupled pair, dots at a1 and a2, so that currents into b1 and b2 from the
* outer ends aid (even mode l (1 + k), odd mode l (1 - k))
.subckt ind_pair a1 b1 a2 b2 l=100p k=0.05 q=15 f0=60g
La a1 1 {l}
Ra 1 b1 {6.283185307 * f0 * l / q}
Lb a2 2 {l}
Rb 2 b2 {6.283185307 * f0 * l / q}
K1 La Lb {k}
.ends ind_pair
