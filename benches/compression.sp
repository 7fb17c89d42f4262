gaspath compression, 1.45 GHz from -26 to 0 dBm available, 450 MHz out
.include ../spice/gaspath.spice

.param f1=1.5g f2=0.4g fin=1.45g
.param t1={1/f1} t2={1/f2}
.param edge=50p
* 40 ps from 10 to 90 %, so 50 ps from rail to rail
.param vcm=0.2
* available power from 50 ohm, stepped by alterparam below
.param level=-26
.param emf={sqrt(8 * 50 * 1m * pwr(10, level / 10))}

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
iref ibias 0 100u

* source
vsig src 0 sin({vcm} {emf} {fin})
rsrc src rf 50

* 1.5 GHz clocks, I leading Q by a quarter period
v1ip c1ip 0 pulse(0 {vdd} 0 {edge} {edge} {t1/2-edge} {t1})
v1in c1in 0 pulse({vdd} 0 0 {edge} {edge} {t1/2-edge} {t1})
v1qp c1qp 0 pulse(0 {vdd} {t1/4} {edge} {edge} {t1/2-edge} {t1})
v1qn c1qn 0 pulse({vdd} 0 {t1/4} {edge} {edge} {t1/2-edge} {t1})
r1ip c1ip clk1_ip 100
r1in c1in clk1_in 100
r1qp c1qp clk1_qp 100
r1qn c1qn clk1_qn 100

* 0.4 GHz clocks
v2ip c2ip 0 pulse(0 {vdd} 0 {edge} {edge} {t2/2-edge} {t2})
v2in c2in 0 pulse({vdd} 0 0 {edge} {edge} {t2/2-edge} {t2})
v2qp c2qp 0 pulse(0 {vdd} {t2/4} {edge} {edge} {t2/2-edge} {t2})
v2qn c2qn 0 pulse({vdd} 0 {t2/4} {edge} {edge} {t2/2-edge} {t2})
r2ip c2ip clk2_ip 100
r2in c2in clk2_in 100
r2qp c2qp clk2_qp 100
r2qn c2qn clk2_qn 100

xdut rf clk1_ip clk1_in clk1_qp clk1_qn clk2_ip clk2_in clk2_qp clk2_qn vcm ibias out vdd vss gaspath
cload out 0 2p

.control
set wr_singlescale
set wr_vecnames

* the post needs a record for every level listed here
set levels = ( -26 -16 -12 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 )
echo $levels > levels.txt

* 10 ns of settling, then 20 ns recorded, so 450 MHz falls on a 50 MHz bin
foreach dbm $levels
  alterparam level = $dbm
  reset
  save v(out) v(vdd) @m.xdut.xbuf.xfol.msky130_fd_pr__pfet_01v8[id]
  tran 5p 30n 10n
  let source_vds = v(vdd) - v(out)
  let follower_id = @m.xdut.xbuf.xfol.msky130_fd_pr__pfet_01v8[id]
  linearize v(out) source_vds follower_id
  wrdata compression_{$dbm}.txt v(out) source_vds follower_id
  destroy all
end
.endc
.end
