* The ring's gain came out near 18.5 GHz/V at 4 GHz. The pump runs at 70 uA
* for noise, so R is halved and the capacitors doubled from the 35 uA design,
* which keeps the loop gain and the zero where they were.
.subckt filter vc vc1 vss
Rzero vc vc1 {375*rscale}
Cint vc1 vss {380p*cscale}
Cripple vc vss {16p*cscale}
.ends filter
