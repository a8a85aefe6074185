# Leakage of the range switches in bias_gen

## 1 Failure

At fast_hot on the 50 nA range, ib_fb and ib_dac came out 72 % high. Leg C (99 fingers, off on that range) leaked through its two 0.13u series switches into stack B, where leg A alone carries 10 nA.

## 2 Cause

A 0.13u lv PMOS with its gate at VDD still passes nanoamperes at 70 C in the ff corner.

## 3 Fix

The leg switches are 1u long and the int1 switch 0.5u. Leakage into stack B fell to about 0.3 nA. The remaining error on that range at fast_hot comes from the NMOS stacks (dac-nmos-mirrors.md).
