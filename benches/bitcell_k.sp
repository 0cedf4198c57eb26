Ninrow bitcell leakage ratio between VDDH and VDDL
* ==========================================================================
* bitcell_k.sp  Cell leakage at 1.8 V against 0.7 V
* ==========================================================================
.param vdd=1.8 vddl=0.7
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ninrow_array.sp

* --------------------------------------------------------------------------
* Idle cells
* --------------------------------------------------------------------------
* Every cell stores q = 1 with the word line low. Bit lines at 0 V are the
* settled idle case, bit lines at VDDH the freshly precharged one.
vwl       wl     0  0
vbl_low   bl_low 0  0
vbl_high  bl_high 0 {vdd}

vcell_h0  vc_h0  0  {vdd}
vcell_l0  vc_l0  0  {vddl}
vcell_h1  vc_h1  0  {vdd}
vcell_l1  vc_l1  0  {vddl}

xcell_h0  bl_low  bl_low  wl vc_h0 0  ninrow_bitcell
xcell_l0  bl_low  bl_low  wl vc_l0 0  ninrow_bitcell
xcell_h1  bl_high bl_high wl vc_h1 0  ninrow_bitcell
xcell_l1  bl_high bl_high wl vc_l1 0  ninrow_bitcell

.ic v(xcell_h0.q)={vdd}  v(xcell_h0.qb)=0
.ic v(xcell_l0.q)={vddl} v(xcell_l0.qb)=0
.ic v(xcell_h1.q)={vdd}  v(xcell_h1.qb)=0
.ic v(xcell_l1.q)={vddl} v(xcell_l1.qb)=0

* --------------------------------------------------------------------------
* Whole array with its switches
* --------------------------------------------------------------------------
* One array holds every row at VDDH and the other every row at VDDL. A short
* write at the start stores q = 1 in even and q = 0 in odd columns, then the
* bit lines fall to 0 V.
vbit_data  bit_data  0  pwl(0 {vdd}  3n {vdd}  3.15n 0)
vbit_zero  bit_zero  0  0
vwl_array  wl_array  0  pwl(0 {vdd}  2n {vdd}  2.15n 0)
vsel_high  sel_high  0  {vdd}

vsrc_hh   src_hh  0  {vdd}
rsrc_hh   src_hh  vddh_high  1
vsrc_hl   src_hl  0  {vddl}
rsrc_hl   src_hl  vddl_high  10
vsrc_lh   src_lh  0  {vdd}
rsrc_lh   src_lh  vddh_low  1
vsrc_ll   src_ll  0  {vddl}
rsrc_ll   src_ll  vddl_low  10

xarray_high
+ bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero
+ bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data
+ wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ high_vcell0 high_vcell1 high_vcell2 high_vcell3 high_vcell4 high_vcell5 high_vcell6 high_vcell7 high_vcell8 high_vcell9 high_vcell10 high_vcell11 high_vcell12 high_vcell13 high_vcell14 high_vcell15
+ vddh_high vddl_high 0 ninrow_array

xarray_low
+ bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero
+ bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data bit_zero bit_data
+ wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array wl_array
+ sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high
+ low_vcell0 low_vcell1 low_vcell2 low_vcell3 low_vcell4 low_vcell5 low_vcell6 low_vcell7 low_vcell8 low_vcell9 low_vcell10 low_vcell11 low_vcell12 low_vcell13 low_vcell14 low_vcell15
+ vddh_low vddl_low 0 ninrow_array

.control
save i(vcell_h0) i(vcell_l0) i(vcell_h1) i(vcell_l1)
+    v(xcell_h0.q) v(xcell_l0.q) v(xcell_h1.q) v(xcell_l1.q)
+    i(vsrc_hh) i(vsrc_hl) i(vsrc_lh) i(vsrc_ll) v(vddh_high) v(vddl_high) v(vddh_low) v(vddl_low)
+    v(xarray_high.xcell_r5_c4.q) v(xarray_low.xcell_r5_c4.q) v(xarray_low.xcell_r5_c5.qb)
tran 0.1n 200n 100n 1n
linearize

* states kept
if v(xcell_h0.q)[length(time)-1] < 1.5 or v(xcell_h1.q)[length(time)-1] < 1.5
  echo "bitcell_k: a VDDH cell lost its state"
  quit 1
end
if v(xcell_l0.q)[length(time)-1] < 0.6 or v(xcell_l1.q)[length(time)-1] < 0.6
  echo "bitcell_k: a VDDL cell lost its state"
  quit 1
end

* supply currents, 100 to 200 ns
let i_high_bl0 = -mean(i(vcell_h0))
let i_low_bl0  = -mean(i(vcell_l0))
let i_high_bl1 = -mean(i(vcell_h1))
let i_low_bl1  = -mean(i(vcell_l1))
if i_high_bl0 <= 0 or i_low_bl0 <= 0 or i_high_bl1 <= 0 or i_low_bl1 <= 0
  echo "bitcell_k: a supply current is not positive"
  quit 1
end

let cell_na_high = 1e9 * i_high_bl0
let cell_na_low  = 1e9 * i_low_bl0
let k_bl0        = i_high_bl0 / i_low_bl0
let k_bl_high    = i_high_bl1 / i_low_bl1
let array_uw_high = 256 * @vcell_h0[dc] * i_high_bl0 * 1e6
let array_uw_low  = 256 * @vcell_l0[dc] * i_low_bl0 * 1e6
let power_ratio_cell = array_uw_high / array_uw_low

* whole array, power at both pins with sign
if v(xarray_low.xcell_r5_c4.q)[length(time)-1] < 0.6 or v(xarray_low.xcell_r5_c5.qb)[length(time)-1] < 0.6
  echo "bitcell_k: the VDDL array did not take its pattern"
  quit 1
end
if v(xarray_high.xcell_r5_c4.q)[length(time)-1] < 1.5
  echo "bitcell_k: the VDDH array did not take its pattern"
  quit 1
end
let switched_uw_high = -1e6 * mean(v(vddh_high) * i(vsrc_hh) + v(vddl_high) * i(vsrc_hl))
let switched_uw_low  = -1e6 * mean(v(vddh_low) * i(vsrc_lh) + v(vddl_low) * i(vsrc_ll))
let switched_ratio   = switched_uw_high / switched_uw_low

echo "cell_na_high = $&cell_na_high"
echo "cell_na_low = $&cell_na_low"
echo "k_bl0 = $&k_bl0"
echo "k_bl_high = $&k_bl_high"
echo "array_uw_high = $&array_uw_high"
echo "array_uw_low = $&array_uw_low"
echo "array_power_ratio = $&power_ratio_cell"
echo "switched_uw_high = $&switched_uw_high"
echo "switched_uw_low = $&switched_uw_low"
echo "switched_power_ratio = $&switched_ratio"
.endc

.end
