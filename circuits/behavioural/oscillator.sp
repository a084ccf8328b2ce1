* Behavioural regulator, ring and feedback divider for the settling runs. A
* quadrature pair turns at f(VC)/N, where f(VC) is the cubic fitted to that
* corner's ring bench around the lock voltage, and fb is high while the pair's
* sine is positive. Lambda pulls the amplitude back to one within a few ns.
* The pair stands still until tstart, so the bench can power up first.
.subckt oscillator vc fb vdd vss
+ params: f0=4e9 k1=20e9 k2=0 k3=0 v0=0.4 n=16 lambda=1e9 tstart=0
Bcos vss cosine I = 1p * (-6.283185307 * 0.5 * (1 + tanh((time - {tstart}) / 10p)) * ({f0} + {k1} * (v(vc) - {v0}) + {k2} * (v(vc) - {v0})^2 + {k3} * (v(vc) - {v0})^3) / {n} * v(sine) + {lambda} * (1 - v(cosine)^2 - v(sine)^2) * v(cosine))
Bsin vss sine I = 1p * (6.283185307 * 0.5 * (1 + tanh((time - {tstart}) / 10p)) * ({f0} + {k1} * (v(vc) - {v0}) + {k2} * (v(vc) - {v0})^2 + {k3} * (v(vc) - {v0})^3) / {n} * v(cosine) + {lambda} * (1 - v(cosine)^2 - v(sine)^2) * v(sine))
Ccos cosine vss 1p
Csin sine vss 1p
Bfb fb vss V = v(vdd, vss) * 0.5 * (1 + tanh(70 * v(sine)))
.ends oscillator
