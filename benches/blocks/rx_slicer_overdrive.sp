rx_slicer overdrive and clk-to-q
.include header.spice
.param wire=1
.include ../../circuits/rx_slicer.sp

.param cm=0.5 tedge=20p period=250p tfirst=200p

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, 4 GHz CMOS, rising at tfirst + n*period
Vclk clksrc 0 pulse(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
Rclk clksrc clk 100

* differential input, one decision a cycle, changes 100 ps after each rising edge
* cycle 0 settles the latch, then ref 0 and ref +100 mV with overdrives +100 -5 +5 -100 mV
.param d0=-0.1 d1=0.1 d2=-0.005 d3=0.005 d4=-0.1 d5=0.2 d6=0.095 d7=0.105 d8=0.0
.param t0=tfirst+100p
Vinp inpsrc 0 pwl(0 {cm+d0/2}
+ {t0+0*period} {cm+d0/2} {t0+0*period+tedge} {cm+d1/2}
+ {t0+1*period} {cm+d1/2} {t0+1*period+tedge} {cm+d2/2}
+ {t0+2*period} {cm+d2/2} {t0+2*period+tedge} {cm+d3/2}
+ {t0+3*period} {cm+d3/2} {t0+3*period+tedge} {cm+d4/2}
+ {t0+4*period} {cm+d4/2} {t0+4*period+tedge} {cm+d5/2}
+ {t0+5*period} {cm+d5/2} {t0+5*period+tedge} {cm+d6/2}
+ {t0+6*period} {cm+d6/2} {t0+6*period+tedge} {cm+d7/2}
+ {t0+7*period} {cm+d7/2} {t0+7*period+tedge} {cm+d8/2})
Vinn innsrc 0 pwl(0 {cm-d0/2}
+ {t0+0*period} {cm-d0/2} {t0+0*period+tedge} {cm-d1/2}
+ {t0+1*period} {cm-d1/2} {t0+1*period+tedge} {cm-d2/2}
+ {t0+2*period} {cm-d2/2} {t0+2*period+tedge} {cm-d3/2}
+ {t0+3*period} {cm-d3/2} {t0+3*period+tedge} {cm-d4/2}
+ {t0+4*period} {cm-d4/2} {t0+4*period+tedge} {cm-d5/2}
+ {t0+5*period} {cm-d5/2} {t0+5*period+tedge} {cm-d6/2}
+ {t0+6*period} {cm-d6/2} {t0+6*period+tedge} {cm-d7/2}
+ {t0+7*period} {cm-d7/2} {t0+7*period+tedge} {cm-d8/2})
Rinp inpsrc inp 100
Rinn innsrc inn 100

* reference, 0 for decisions 1 to 4 and +100 mV for 5 to 8
Vrefp refpsrc 0 pwl(0 {cm} {t0+4*period} {cm} {t0+4*period+tedge} {cm+0.05})
Vrefn refnsrc 0 pwl(0 {cm} {t0+4*period} {cm} {t0+4*period+tedge} {cm-0.05})
Rrefp refpsrc refp 100
Rrefn refnsrc refn 100

Xslicer vdd vss inp inn refp refn clk q qb rx_slicer

.tran 0.5p 2.45n

.control
run
let half = 0.5*v(vdd)[0]
let expect = vector(9)
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = 1
let expect[8] = 0
let wrong = 0
let worst = 0
let k = 1
while k < 9
  * decision k is taken at the rising edge k and read just before the next one
  let tedge = 200p + k*250p - 30p
  let tread = tedge + 240p
  meas tran qread find v(q) at=$&tread
  let got = qread gt half
  if got ne expect[k]
    let wrong = wrong + 1
  end
  meas tran clk_to_q trig v(clk) val=$&half td=$&tedge rise=1 targ v(q) val=$&half td=$&tedge cross=1
  if clk_to_q gt worst
    let worst = clk_to_q
  end
  print k got expect[k] clk_to_q
  let k = k + 1
end
* clk pin charge over one rising edge
let tstart = 200p + 250p - 40p
let tstop = tstart + 100p
meas tran clk_charge integ i(vclk) from=$&tstart to=$&tstop
let clk_cap_ff = -clk_charge/v(vdd)[0]*1e15
meas tran supply_avg avg i(vdd) from=450p to=2.45n
let supply_ua = -supply_avg*1e6
let clk_to_q_max_ps = worst*1e12
print wrong clk_to_q_max_ps clk_cap_ff supply_ua
wrdata slicer.txt v(clk) v(q) v(qb) v(inp) v(inn) v(refp) v(refn) v(xslicer.xn) v(xslicer.xp)
.endc
.end
