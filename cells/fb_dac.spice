* ---------------------------------------------------------------------------
* fb_dac.spice    feedback current source and sink with steering
* ---------------------------------------------------------------------------
* The source (p) and the sink (nn) each choose between node q and the dump
* on up. Node q goes to out when en is 1 and to the dump otherwise, so
* three complementary pairs on the two inverted controls cover every case.
* The sink is a cascoded NMOS mirror, because the lv NMOS alone would move
* the down current by several percent against the up current.

.subckt fb_dac out dump up en ib vdd vss

* ---------------------------------------------------------------------------
* Control inverters
* ---------------------------------------------------------------------------
xiup  upb  up   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter
xiun  upb  up   vss  vss  sg13_lv_nmos w=0.15u l=0.13u      as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter
xienp enb  en   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u      as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter
xienn enb  en   vss  vss  sg13_lv_nmos w=0.15u l=0.13u      as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter

* ---------------------------------------------------------------------------
* PMOS diode, source and copy
* ---------------------------------------------------------------------------
xpd   ib   ib   vdd  vdd  sg13_lv_pmos w=6.4u  l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ 8 fingers of 0.8u x 10u, ib_fb above 0.6 V at 625 nA
xps   p    ib   vdd  vdd  sg13_lv_pmos w=6.4u  l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ up current, as xpd
xpc   n2   ib   vdd  vdd  sg13_lv_pmos w=6.4u  l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ copy into the NMOS stack, as xpd

* ---------------------------------------------------------------------------
* Cascoded NMOS sink
* ---------------------------------------------------------------------------
xnd   n1   n1   vss  vss  sg13_lv_nmos w=1.6u  l=10u ng=4 as=0.424p ad=0.304p ps=4.52u  pd=3.12u $ 4 fingers of 0.4u x 10u
xndc  n2   n2   n1   vss  sg13_lv_nmos w=1.6u  l=10u ng=4 as=0.424p ad=0.304p ps=4.52u  pd=3.12u $ cascode diode
xns   ns   n1   vss  vss  sg13_lv_nmos w=1.6u  l=10u ng=4 as=0.424p ad=0.304p ps=4.52u  pd=3.12u $ down current
xnsc  nn   n2   ns   vss  sg13_lv_nmos w=1.6u  l=10u ng=4 as=0.424p ad=0.304p ps=4.52u  pd=3.12u $ cascode, holds ns at n1

* ---------------------------------------------------------------------------
* Steering
* ---------------------------------------------------------------------------
xspq  q    upb  p    vdd  sg13_lv_pmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ source to q on up, 625 nA at VSG 0.6 V
xspd  p    upb  dump vss  sg13_lv_nmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ source to dump, 1.2 uA at VGS 0.54 V
xsqn  q    upb  nn   vss  sg13_lv_nmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ sink from q without up
xsdn  nn   upb  dump vdd  sg13_lv_pmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ sink from dump, 2 uA at VSG 0.6 V
xsqo  out  enb  q    vdd  sg13_lv_pmos w=4u    l=0.13u      as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ q to VG on en, either direction
xsqd  q    enb  dump vss  sg13_lv_nmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ q to dump otherwise

.ends fb_dac
