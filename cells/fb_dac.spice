* ---------------------------------------------------------------------------
* fb_dac.spice    feedback current source and sink with steering
* ---------------------------------------------------------------------------
* The source (p) and the sink (nn) each choose between node q and the dump
* on up. Node q goes to out when en is 1 and to the dump otherwise, so
* three complementary pairs on the two inverted controls cover every case.
*
* Both mirrors are low-voltage cascodes: the reference device of each side
* takes its gate from the drain of its own cascode, and the cascode gates
* come from dense diodes (vcp, vcn), so every mirror device sits at the same
* small drain voltage on all three ranges. The sink's devices are dense so
* that their gate voltage stays above that drain voltage at 6.25 nA when fast
* and hot. The bias chain runs from ib through a plain copy, never through a
* cascode, so a state with no current cannot hold.

.subckt fb_dac out dump up en ib vdd vss

* ---------------------------------------------------------------------------
* Control inverters
* ---------------------------------------------------------------------------
xiup  upb  up   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u      as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum inverter
xiun  upb  up   vss  vss  sg13_lv_nmos w=0.15u l=0.13u      as=0.051p ad=0.051p ps=0.98u  pd=0.98u  $ minimum inverter
xienp enb  en   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u      as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum inverter
xienn enb  en   vss  vss  sg13_lv_nmos w=0.15u l=0.13u      as=0.051p ad=0.051p ps=0.98u  pd=0.98u  $ minimum inverter

* ---------------------------------------------------------------------------
* PMOS reference, source and copy
* ---------------------------------------------------------------------------
xpd1  pd2  ib   vdd  vdd  sg13_lv_pmos w=6.4u  l=10u  ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u  $ 8 fingers of 0.8u x 10u, upper half of a 20u stack
xpd2  pd1  ib   pd2  vdd  sg13_lv_pmos w=6.4u  l=10u  ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u  $ lower half, 128 um2 for matching
xpdc  ib   vcp  pd1  vdd  sg13_lv_pmos w=4u    l=2u   ng=4 as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u  $ cascode, wide for headroom at 625 nA
xps1  ps2  ib   vdd  vdd  sg13_lv_pmos w=6.4u  l=10u  ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u  $ up current, as xpd1
xps2  ps1  ib   ps2  vdd  sg13_lv_pmos w=6.4u  l=10u  ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u  $ as xpd2
xpsc  p    vcp  ps1  vdd  sg13_lv_pmos w=4u    l=2u   ng=4 as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u  $ as xpdc
xpc1  pc2  ib   vdd  vdd  sg13_lv_pmos w=6.4u  l=10u  ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u  $ copy into the sink reference, as xpd1
xpc2  pc1  ib   pc2  vdd  sg13_lv_pmos w=6.4u  l=10u  ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u  $ as xpd2
xpcc  a    vcp  pc1  vdd  sg13_lv_pmos w=4u    l=2u   ng=4 as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u  $ as xpdc

* ---------------------------------------------------------------------------
* NMOS reference and sink
* ---------------------------------------------------------------------------
xnd1  nd2  a    nd3  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ 4 x 0.6u x 10u in series, dense: 0.14 V of gate at 6.25 nA fast_hot
xnd2  nd3  a    nd4  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ second of four
xnd3  nd4  a    nd5  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ third of four
xnd4  nd5  a    vss  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ fourth of four
xndc1 a    vcn  ndc  vss  sg13_lv_nmos w=10u   l=10u  ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ cascode, two in series keep its drain from moving nd2
xndc2 ndc  vcn  nd2  vss  sg13_lv_nmos w=10u   l=10u  ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ lower half of the cascode
xns1  ns2  a    ns3  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ down current, as xnd1
xns2  ns3  a    ns4  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xnd2
xns3  ns4  a    ns5  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xnd3
xns4  ns5  a    vss  vss  sg13_lv_nmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xnd4
xnsc1 nn   vcn  nsc  vss  sg13_lv_nmos w=10u   l=10u  ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ as xndc1
xnsc2 nsc  vcn  ns2  vss  sg13_lv_nmos w=10u   l=10u  ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ as xndc2

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* Half of Ifb runs in each of the two bias branches (31 nA on the 500 nA
* range). With a quarter, the diodes would need twice the length to give the
* same drain voltage.
xpb1  pb2  ib   vdd  vdd  sg13_lv_pmos w=3.2u  l=10u  ng=4 as=0.848p ad=0.608p ps=6.92u  pd=4.72u  $ half of xpd1, Ifb / 2
xpb2  vcn  ib   pb2  vdd  sg13_lv_pmos w=3.2u  l=10u  ng=4 as=0.848p ad=0.608p ps=6.92u  pd=4.72u  $ half of xpd2
xnx1  vcn  vcn  nx2  vss  sg13_lv_nmos w=0.3u  l=10u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ 3 x 0.3u x 10u, 17 times the cascode's density
xnx2  nx2  vcn  nx3  vss  sg13_lv_nmos w=0.3u  l=10u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ second of three
xnx3  nx3  vcn  vss  vss  sg13_lv_nmos w=0.3u  l=10u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ third of three
xny1  vcp  vcn  ny2  vss  sg13_lv_nmos w=0.3u  l=10u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ copy of xnx1, Ifb / 2 into the PMOS diode
xny2  ny2  vcn  ny3  vss  sg13_lv_nmos w=0.3u  l=10u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xnx2
xny3  ny3  vcn  vss  vss  sg13_lv_nmos w=0.3u  l=10u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xnx3
xpx   vcp  vcp  vdd  vdd  sg13_lv_pmos w=0.6u  l=10u       as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ 0.1 to 0.3 V on the PMOS mirror drains

* ---------------------------------------------------------------------------
* Steering
* ---------------------------------------------------------------------------
xspq  q    upb  p    vdd  sg13_lv_pmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ source to q on up, 625 nA at VSG 0.6 V
xspd  p    upb  dump vss  sg13_lv_nmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ source to dump, 1.2 uA at VGS 0.54 V
xsqn  q    upb  nn   vss  sg13_lv_nmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ sink from q without up
xsdn  nn   upb  dump vdd  sg13_lv_pmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ sink from dump, 2 uA at VSG 0.6 V
xsqo  out  enb  q    vdd  sg13_lv_pmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ q to VG on en, carries the source
xsqn2 out  en   q    vss  sg13_lv_nmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ carries the sink: the PMOS alone is off at VG 0.5 V, slow_cold
xsqd  q    enb  dump vss  sg13_lv_nmos w=2u    l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ q to dump otherwise

.ends fb_dac
