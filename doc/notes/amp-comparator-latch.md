# comparator hysteresis, kickback and timestep failures

## 1 Failure

Three faults were met in the short transient of the comparator.

1. With the op and on nodes driving the upper devices of the NAND stacks, the decision followed the previous one for inputs of up to 4 mV at typ.
2. With a strong tail (2/0.13) and VREF fed through 100 Ohm against V2 behind 10 kOhm and 2 pF, the threshold moved by about 3 mV.
3. With VREF fed through 100 Ohm, some decisions at slow_cold stopped with "timestep too small" at node inp, even with inputs 1 mV apart.

## 2 Cause

1. The gate capacitance of a NAND input on the upper device depends on the latch state, so the StrongARM outputs were loaded unequally.
2. The fast tail edge kicks both input gates, and only the low-impedance input recovers before the decision.
3. The input gate behind a 100 Ohm source is a very stiff node during the kick.

## 3 Fix

The op and on gates sit at the foot of the NAND stacks, with 0.5 um devices. The tail is 0.3/2, which still latches within 3 ns. Each input gate sits behind a 20 kOhm rppd, which filters the kickback and removes the stiff node.

In the scratch transient that followed (VREF through 100 Ohm, V2 through 10 kOhm with 2 pF) the decision threshold lay between -0.03 and +0.59 mV at typ, slow_cold and fast_hot for either previous decision. Inputs of +1 mV and -1 mV were decided correctly, the latch settled 2 to 3 ns after the clock edge, and the output held until the next rising edge. Random offset was not simulated.
