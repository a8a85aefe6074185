# Sequencer co-simulation: outputs wider than 32 bits

## 1 What failed

The first wrapper for d_cosim carried all 46 sequencer outputs in one port. In ngspice with Icarus (simulation "ivlng") the outputs stayed at 0 with no error. A probe module that sets its top, bottom and one middle bit showed the limit: a 31 or 32-bit port is correct, a 33-bit port loses its lowest bit, and a 46-bit port delivers nothing.

## 2 Cause

The Icarus shim moves each port through a single 32-bit word (aval and bval) and builds its bit mask by shifting a 32-bit value, so any bit above 31 is lost or wraps.

## 3 Fix

The wrapper sequencer_cosim has one 6-bit input port and two 23-bit output ports, control bits and results. The a-device still has one input list and one output list, which the shim splits over the ports in declaration order, most significant bit first. The proof run reads CODE back with CODE0 as the LSB and matches the code computed from the fb_up stream.
