puftick array: extracted element delay at the fastest control

.param vc = {vdd - 0.25}
.param half = 1.25n

* supply through its own source resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xdecap vdd vss cap_cmim w=20u l=20u
vground vss 0 0

* control node at the fast end, bias as in the macro
vcontrol vc_source 0 {vc}
rcontrol vc_source vctrl 50
xfilter vctrl vss cap_cmim w=26u l=26u
vpd pd_source 0 0
rpd pd_source pd 50
xbias vctrl pd vbn vbp vdd vss puftick_bias

* reference pair through 50 ohm, 100 ps edges
vref_p ref_p_source 0 pulse(0 {vdd} {half} 100p 100p {half - 100p} {2*half})
vref_n ref_n_source 0 pulse({vdd} 0 {half} 100p 100p {half - 100p} {2*half})
rref_p ref_p_source ref_p 50
rref_n ref_n_source ref_n 50

* both rows precharged
vrow_start row_start 0 0
vrow_stop row_stop 0 0

xarray ref_p ref_n vbp vbn row_start row_stop refd_p refd_n fb_p fb_n
+ therm_start0 therm_start1 therm_start2 therm_start3 therm_start4 therm_start5 therm_start6 therm_start7 therm_start8 therm_start9 therm_start10 therm_start11 therm_start12 therm_start13 therm_start14 therm_start15 therm_start16 therm_start17 therm_start18 therm_start19 therm_start20 therm_start21 therm_start22 therm_start23 therm_start24 therm_start25 therm_start26 therm_start27 therm_start28 therm_start29 therm_start30 therm_start31
+ therm_stop0 therm_stop1 therm_stop2 therm_stop3 therm_stop4 therm_stop5 therm_stop6 therm_stop7 therm_stop8 therm_stop9 therm_stop10 therm_stop11 therm_stop12 therm_stop13 therm_stop14 therm_stop15 therm_stop16 therm_stop17 therm_stop18 therm_stop19 therm_stop20 therm_stop21 therm_stop22 therm_stop23 therm_stop24 therm_stop25 therm_stop26 therm_stop27 therm_stop28 therm_stop29 therm_stop30 therm_stop31
+ vdd vss puftick_array

.control
set num_threads=1
save v(xarray.tap7_p) v(xarray.tap7_n) v(xarray.tap23_p) v(xarray.tap23_n)

* edges after the bias has settled, 16 elements in the middle of the line
tran 2p 8.2n
meas tran rise_in when v(xarray.tap7_p)=v(xarray.tap7_n) rise=1 td=3.5n
meas tran rise_out when v(xarray.tap23_p)=v(xarray.tap23_n) rise=1 td=$&rise_in
meas tran fall_in when v(xarray.tap7_p)=v(xarray.tap7_n) fall=1 td=$&rise_in
meas tran fall_out when v(xarray.tap23_p)=v(xarray.tap23_n) fall=1 td=$&fall_in
let d = ((rise_out - rise_in) + (fall_out - fall_in))/2/16*1e12
echo "element_delay_ps = $&d"
.endc

.end
