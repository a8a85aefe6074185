# Comparator decisions on small inputs

## 1 Design

The comparator is a StrongARM latch with an NMOS input pair, followed by a
latch that holds the result until the next rising edge of CLK. Two inverters
square the pin's clock into clki, which starts the evaluation on the rising
edge and resets the latch on the falling edge. `out` is high when inp (VREF)
lies above inn (V2), as in the earlier netlist. That polarity was measured on
the earlier netlist first, with 20 mV inputs of either sign.

The devices and the reason for each size are given in the following table.

| Devices | Size W/L (um) | Purpose |
|---|---|---|
| xm1, xm2 | 1/0.13, 0.5/0.13 | first clock inverter |
| xm3, xm4 | 2/0.13, 1/0.13 | clki, drives the tail and the resets |
| xr1, xr2 | rppd 0.5/38.5 | 20 kOhm in front of each gate |
| xc1, xc2 | cap_cmim 14 x 14 | 0.29 pF on each gate |
| xm5 | 2/0.13 | tail, strong so that the latch regenerates fast |
| xm6, xm7 | 4/0.26 | input pair |
| xm8 to xm11 | 1/0.13 | cross-coupled pairs |
| xm12 to xm15 | 0.5/0.13 PMOS | reset of op, on, xp and xn |
| xm28 | 0.3/0.13 PMOS | holds the tail at vdd in reset |
| xm16 to xm19 | 0.3/0.13 PMOS, 1/0.13 NMOS | set drivers, switching near 0.45 V |
| xm20, xm21 | 1/0.13 | set devices of the output latch |
| xm22 to xm25 | 0.15/0.5 | weak keeper |
| xm26, xm27 | 1/0.13, 0.5/0.13 | output inverter |

The output latch has no stacked devices. Each set device pulls q or qb down
against the weak keeper, which then holds the state with no static current.
The set drivers switch only once op or on has fallen well below vdd/2, to
keep the common-mode dip of a small input from starting a set pulse on both
sides. In the comparator testbench, `out` crossed vdd/2 only once for each
change of decision. The tail hold xm28 gives the tail a conducting path in reset. It was
added for the kit's PSP model, as described in the note on comparator
transients that stop with that model.

## 2 Failure

With the 0.3/2 tail, 20 kOhm in front of each gate and a NAND set-reset
latch, decisions on a 3 mV input followed its sign only 42 to 50 % of the
time in the earlier measurement, which was not repeated here. In the comparator testbench (VREF through 100 Ohm with
20 pF, inn through 10 kOhm with 50 fF) at typ, 8 of the 16 small inputs were
decided wrongly. Every +1 mV and +0.5 mV input was decided as a negative
one. The latch was not stuck. Its output settled within 2.4 ns of the clock
edge at typ, and op reached the rail within 5 ns at slow_cold, but the
decision went towards out high for inputs of either sign up to 3 mV. The
hung state with op and on near 0.70 V was not seen in these runs, at typ or
slow_cold, with steps of plus and minus 3 mV.

## 3 Cause

The threshold of the earlier comparator, measured with a slow ramp of
plus and minus 30 mV over 80 decisions each way, lay far from zero.

| Corner | Threshold, V(inn) - V(inp) (mV) |
|---|---|
| typ | +13.3 |
| slow_cold | +11.8 |
| fast_hot | +13.3 |

The ramp advanced 0.75 mV a decision, so each value is good to about that.
With inn fed through 100 Ohm, or with 20 pF on inn, the same ramp at typ put
the threshold between -0.19 and +0.19 mV. The offset was therefore not in the
latch but in the kickback. Each edge kicks both gates alike, through the
input pair's gate-source and gate-drain capacitance. VREF restores its gate
through 20 kOhm from a stiff source, but V2 restores its gate through 20 kOhm
from a node of 50 fF behind 10 kOhm. During the decision, the inn gate was
therefore lower than the inp gate by several millivolts. The kickback at the
inn pin reached 67 mV at typ. The weak tail was not the cause, because with
a stiff V2 source the same latch had its threshold within 0.19 mV of zero.
It slowed the decision, which is why the new design has a strong one.

## 4 Fix

A cap_cmim of 0.29 pF sits on each gate behind the 20 kOhm. The kick charge
then moves both gates by the same small amount. Their recovery time constant
(about 6 ns) is longer than the decision, so the impedance of the source
behind the resistor no longer matters. A scratch run of the new latch with
no gate capacitors put the threshold at +10.5 mV at typ, and with 0.15 pF at
+0.025 mV. Going from 0.15 to 0.29 pF cut the kickback at typ from 10.3 to
6.0 mV, before the tail hold was added. The tail
was made 2/0.13 for a decision in under 2 ns.

## 5 Figures

The figures below come from the comparator testbench, run on the present
netlist with `signoff sim ... comparator --corner CORNER` after the
testbench was added to the channel's configuration. The testbench applies
16 small inputs (+1, -1, +0.5 and -0.5 mV, four of each), each after a
20 mV input of the opposite sign. It
then applies a slow ramp from -1.2 to +1.2 mV and back, 0.05 mV a decision,
for the threshold. The regeneration time runs from the 50 % crossing of the
CLK pin to the 50 % crossing of `out`. The kickback is the largest
excursion of the inn pin from its source within 0.2 us before and 2 us after
any clock edge. Power is taken over 32 periods at 100 kHz. The idle current
is taken inside each clock phase.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| wrong_decisions (of 16) | 0 | 0 | 0 |
| regen_ns | 1.37 | 1.93 | 1.09 |
| offset_mv, V(inn) - V(inp) | -0.025 | 0.0 | 0.0 |
| hysteresis_mv | 0.025 | -0.025 | -0.025 |
| kickback_mv | 7.4 | 5.7 | 9.6 |
| power_uw | 0.011 | 0.0085 | 0.039 |
| idle current, clock high (nA) | 0.70 | 0.074 | 22.8 |
| idle current, clock low (nA) | 0.54 | 0.065 | 17.2 |

The offset and hysteresis are below the ramp's step of 0.05 mV at every
corner. The idle current is leakage alone, largest at fast_hot (70 C). The
comparator_run testbench (2000 decisions of a 3 mV sine) made no sign error
at any corner, over the 1915 decisions whose input was at least 0.2 mV.

The random offset was not simulated. From the kit's NMOS AVT of 3.9 mV um
and 1.04 um2 per input device, its standard deviation is about 3.8 mV.
