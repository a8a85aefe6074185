# Sequencer co-simulation: double clocking through the input bridge

## 1 What failed

With the input adc_bridge set to in_low = 0.3 vdd and in_high = 0.7 vdd, the co-simulated sequencer advanced two states on every clock period. Each search step lasted three periods instead of six and the int_rst pulse of period 0 vanished.

## 2 Cause

Between in_low and in_high the bridge output is unknown. A falling clock edge therefore reaches the logic as 1 to x and then x to 0, and Verilog counts both as negedge, so every falling-edge flop is clocked twice.

## 3 Fix

The input bridge uses a single threshold, in_low = in_high = vdd/2, so that a digital input never passes through x. The Icarus tests drive clean levels and are not affected.
