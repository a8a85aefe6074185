# Ideal step taken on the 500 nA range for every range

## 1 Failure

The channel runs at 100 kOhm on the 5 uA range and at 10 MOhm on the 50 nA
range printed step errors of -2381.9 and +236.5 codes, although their codes
moved by 266 and 263 for an ideal of about 264.8.

## 2 Cause

The channel's post script took the feedback current as 0.625 IREF on every
range. Ifb is one eighth of the selected full scale, so it is ten times
larger on the 5 uA range and ten times smaller on the 50 nA range, and the
ideal step was off by those factors.

## 3 Fix

The ideal step divides by 0.625 IREF times ten to the power of
(range_sel - 1), with range_sel from the run point. Its test holds 100 kOhm
on range 2 and 10 MOhm on range 0 to 264.79 codes, and a run point given in
the environment to the right range. The two runs then gave +1.21 and
-1.79 codes.
