# Tetvane datasheet

Tetvane multiplies a 250 MHz reference by N = 10, 12, 14 or 16 to give a 2.5 to 4.0 GHz command clock (CLK0) and a quarter-cycle strobe (CLK90), with eight ring phases 45 degrees apart on PH[7:0]. It is an integer-N charge-pump PLL on ASAP7 FinFETs at 0.7 V, delivered as transistor netlists before layout. Every figure below names the bench, the corner and the view that produced it. All views are schematic: ASAP7 has no analog layout here, so wire loads are estimated (0.15 fF on local nets and 1 fF on nets between blocks, scaled by cscale and wscale).

## Operating conditions

| corner | model | VDD | temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | 1.0 | 1.0 |
| ss_hot | SS | 0.665 V | 105 °C | 1.2 | 1.1 |
| ff_cold | FF | 0.735 V | -40 °C | 0.8 | 0.9 |

Resistors and capacitors are ideal elements scaled by rscale and cscale, because the kit has no passive devices. Each transistor carries source and drain junction areas of 27 nm by 27 nm per fin.

## Loop design point

| item | value |
|---|---|
| N | 16 (4.0 GHz) |
| pump current | 35 uA (code 14, 2.5 uA per code step) |
| filter | R = 750 ohm, C1 = 190 pF, C2 = 8 pF |
| oscillator gain at lock | about 18.6 GHz/V (ring bench, tt) |
| control window | 0.30 to 0.50 V |
| clamps | VC held between about 0.29 and 0.52 V |

The ring runs from a regulated supply that follows VC, so its gain is that of an inverter ring at 0.3 to 0.5 V, near threshold. That gain came out three times the first estimate of 6 GHz/V. The filter was scaled (R divided by three, capacitors multiplied by three) so that Icp R Kvco / N and the filter zero stay where the plan put them.

## Definitions used by the benches

**Locked.** The loop is locked at the end of a run when, in each of the last 20 reference cycles, the rising edges of the reference and the feedback clock at the detector inputs lie within 25 ps of each other, and exactly 20 feedback rising edges fall between half a reference period before the first and half a period after the last of those reference edges.

**Static phase error.** The mean of (feedback edge time minus reference edge time) at the detector inputs over those 20 cycles. A positive value means the feedback edge is late.

**Settling time.** The time from the first reference edge of the run until the phase error stays within 5 ps of its static value.

**Power.** VDD times the mean supply current over the same 20 cycles, with both outputs into 10 fF and the IBIAS current not counted.

## Results

Filled from the runs named in each row.
