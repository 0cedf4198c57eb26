Ninrow power-up with either supply first, then one write and read
* ==========================================================================
* power_up.sp  Supply ramps, idle row supplies, first access
* ==========================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.7 vddl_first=1 tapcode=4
.include ../spice/ninrow.sp

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------
* Each supply ramps in 1 us, the second one 1.3 us after the first. The first
* access starts 0.4 us after both are up.
.param t_vddl  = {0.2u+1.3u*(1-vddl_first)}
.param t_vddh  = {0.2u+1.3u*vddl_first}
.param t_ramp  = 1u
.param t_idle  = 2.8u
.param t_clk   = 2.9u
.param t_input = {t_clk-9.95n}
.param t_read  = {t_clk+20n}
.param t_stop  = {t_clk+50n}

* solver
* Gear integration, because the trapezoidal rule rings on the 500 ohm input
* nodes at long idle steps. KLU is faster on the whole macro.
.options method=gear klu

* supplies
vvddh vddh_src 0 pwl(0 0 {t_vddh} 0 {t_vddh+t_ramp} {vdd})
rvddh vddh_src vddh 1
vvddl vddl_src 0 pwl(0 0 {t_vddl} 0 {t_vddl+t_ramp} {vddl})
rvddl vddl_src vddl 10

.include dut.inc

* --------------------------------------------------------------------------
* Inputs
* --------------------------------------------------------------------------
* rrdv_en and the tap code come from logic on VDDH, so they rise with it. The
* other pins stay low until the falling clock edge before the first access,
* which writes 0xAAAA to row 5 and reads it back.
vclk clk_src 0 pulse(0 {vdd} {t_clk} 100p 100p 9.9n 20n)
rclk clk_src clk 100

vrrdv rrdv_src 0 pwl(0 0 {t_vddh} 0 {t_vddh+t_ramp} {vdd})
rrrdv rrdv_src rrdv_en 500
vtap0 tap0_src 0 pwl(0 0 {t_vddh} 0 {t_vddh+t_ramp} {vdd*(floor(tapcode/1)-2*floor(tapcode/2))})
rtap0 tap0_src tap0 500
vtap1 tap1_src 0 pwl(0 0 {t_vddh} 0 {t_vddh+t_ramp} {vdd*(floor(tapcode/2)-2*floor(tapcode/4))})
rtap1 tap1_src tap1 500
vtap2 tap2_src 0 pwl(0 0 {t_vddh} 0 {t_vddh+t_ramp} {vdd*(floor(tapcode/4)-2*floor(tapcode/8))})
rtap2 tap2_src tap2 500

vce ce_src 0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+40n} {vdd} {t_input+40.15n} 0)
rce ce_src ce 500
vwe we_src 0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rwe we_src we 500

* row 5
vaddr0 addr0_src 0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd})
raddr0 addr0_src addr0 500
vaddr1 addr1_src 0 0
raddr1 addr1_src addr1 500
vaddr2 addr2_src 0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd})
raddr2 addr2_src addr2 500
vaddr3 addr3_src 0 0
raddr3 addr3_src addr3 500

* word 0xAAAA, odd bits high during the write
vdin0  din0_src  0 0
rdin0  din0_src  din0  500
vdin1  din1_src  0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin1  din1_src  din1  500
vdin2  din2_src  0 0
rdin2  din2_src  din2  500
vdin3  din3_src  0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin3  din3_src  din3  500
vdin4  din4_src  0 0
rdin4  din4_src  din4  500
vdin5  din5_src  0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin5  din5_src  din5  500
vdin6  din6_src  0 0
rdin6  din6_src  din6  500
vdin7  din7_src  0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin7  din7_src  din7  500
vdin8  din8_src  0 0
rdin8  din8_src  din8  500
vdin9  din9_src  0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin9  din9_src  din9  500
vdin10 din10_src 0 0
rdin10 din10_src din10 500
vdin11 din11_src 0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin11 din11_src din11 500
vdin12 din12_src 0 0
rdin12 din12_src din12 500
vdin13 din13_src 0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin13 din13_src din13 500
vdin14 din14_src 0 0
rdin14 din14_src din14 500
vdin15 din15_src 0 pwl(0 0 {t_input} 0 {t_input+150p} {vdd} {t_input+20n} {vdd} {t_input+20.15n} 0)
rdin15 din15_src din15 500

.save v(vddh) v(vddl) i(vvddh) i(vvddl) v(xdut.se) v(xdut.wl5)
.save v(xdut.vcell0) v(xdut.vcell1) v(xdut.vcell2) v(xdut.vcell3) v(xdut.vcell4) v(xdut.vcell5) v(xdut.vcell6)
+ v(xdut.vcell7) v(xdut.vcell8) v(xdut.vcell9) v(xdut.vcell10) v(xdut.vcell11) v(xdut.vcell12) v(xdut.vcell13)
+ v(xdut.vcell14) v(xdut.vcell15)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15)
.tran 1n {t_stop} 0 500p

.control
run

* Every figure starts at 1e99 and is printed only once a measurement has
* replaced it, because a failed meas keeps its old value. The times repeat
* t_input, t_idle and t_read above, since parameters do not reach here.
let t_input = 2.89005e-6
let t_idle = 2.8e-6
let t_read = 2.92e-6
let t_sample = t_read + 19.5e-9
let t_peak_end = t_input - 5e-9

* peak supply current until the first input moves
let current_vddh = abs(i(vvddh))
let current_vddl = abs(i(vvddl))
let peak_vddh = 1e99
let peak_vddl = 1e99
meas tran peak_vddh max current_vddh from=0 to=$&t_peak_end
meas tran peak_vddl max current_vddl from=0 to=$&t_peak_end
if peak_vddh lt 1e98
  let peak_ma = 1000*peak_vddh
  echo "peak_vddh_ma = $&peak_ma"
end
if peak_vddl lt 1e98
  let peak_ma = 1000*peak_vddl
  echo "peak_vddl_ma = $&peak_ma"
end

* idle rows
let level = 1e99
let vcell_max = 0
let rows_found = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = 1e99
  meas tran level find v(xdut.vcell$row) at=$&t_idle
  if level lt 1e98
    let level_mv = 1000*level
    echo "vcell_mv_r$row = $&level_mv"
    let rows_found = rows_found + 1
    if level_mv gt vcell_max
      let vcell_max = level_mv
    end
  end
end
let level = 1e99
meas tran level find v(vddl) at=$&t_idle
if level lt 1e98
  let level_mv = 1000*level
  echo "vddl_idle_mv = $&level_mv"
end
if rows_found eq 16
  echo "vcell_max_idle_mv = $&vcell_max"
end

* read word, odd bits 1
let order = 1e99
let vdd_read = 1e99
meas tran vdd_read find v(vddh) at=$&t_sample
let half = vdd_read/2
meas tran order trig v(xdut.wl5) val=$&half td=$&t_read rise=1 targ v(xdut.se) val=$&half td=$&t_read rise=1
if (order lt 1e98) & (order gt 0) & (vdd_read lt 1e98)
  let correct = 0
  let bits_found = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = 1e99
    meas tran level find v(dout$bit) at=$&t_sample
    if level lt 1e98
      let share = level/vdd_read
      let expected = $bit % 2
      let bits_found = bits_found + 1
      if ((expected eq 1) & (share gt 0.8)) | ((expected eq 0) & (share lt 0.2))
        let correct = correct + 1
      end
    end
  end
  if bits_found eq 16
    echo "bits_correct = $&correct"
  end
else
  echo "sense enable did not rise after the word line in the read"
end
quit
.endc
.end
