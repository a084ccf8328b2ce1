* Kvco came out near 18 GHz/V at 4 GHz, three times the first estimate, so R
* is a third of it and the capacitors three times larger, which keeps the loop
* gain and the zero where they were.
.subckt filter vc vc1 vss
Rzero vc vc1 {750*rscale}
Cint vc1 vss {190p*cscale}
Cripple vc vss {8p*cscale}
.ends filter
