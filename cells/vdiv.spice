* ---------------------------------------------------------------------------
* vdiv.spice    sensor bias reference divider
* ---------------------------------------------------------------------------

.subckt vdiv vref tap vss

* three equal segments
xr1  vref mid  vss rppd w=1u l=96u b=15                                                $ 400 kOhm, 16 strips
xr2  mid  tap  vss rppd w=1u l=96u b=15                                                $ as xr1
xr3  tap  vss  vss rppd w=1u l=96u b=15                                                $ as xr1

* noise filter
xc1  tap  vss  cap_cmim w=58u l=58u                                                    $ 5 pF, corner near 120 kHz

.ends vdiv
