* ==============================================================================
* cosim.inc  search logic in d_cosim with its clock and reset
* ==============================================================================

* The including deck defines the parameter t_por (reset release, after vddl
* is up) and drives en. The search reads en, cmp and rdy of xdut and drives
* d0 to d4 through the output resistance of a logic cell.

* ---- clock and power-on reset ----
vsar_clk    clk    0  pulse(0 {vddl} 25n 1n 1n 49n 100n)
vsar_rst    rst_n  0  pwl(0 0 {t_por} 0 {t_por+1n} {vddl})

* ---- analog to logic ----
asar_in  [cmp rdy en rst_n clk]  [sar_cmp sar_rdy sar_en sar_rst_n sar_clk]  sar_adc
.model sar_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p

* ---- search ----
* Vector ports map most significant bit first: din = {cmp, rdy, en, rst_n, clk}
* and dout = {ready, code}.
asar  [sar_cmp sar_rdy sar_en sar_rst_n sar_clk]  [sar_ready sar_d4 sar_d3 sar_d2 sar_d1 sar_d0]  sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar.vvp"] delay=1n

* ---- logic to analog ----
asar_out  [sar_ready sar_d4 sar_d3 sar_d2 sar_d1 sar_d0]  [ready d4_drv d3_drv d2_drv d1_drv d0_drv]  sar_dac
.model sar_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=200p t_fall=200p

rsar_d0  d0_drv  d0  2k
rsar_d1  d1_drv  d1  2k
rsar_d2  d2_drv  d2  2k
rsar_d3  d3_drv  d3  2k
rsar_d4  d4_drv  d4  2k

* ---- code readout ----
bsar_code  trim_code  0  v = u(v(d0)-{vddl/2}) + 2*u(v(d1)-{vddl/2}) + 4*u(v(d2)-{vddl/2})
+                     + 8*u(v(d3)-{vddl/2}) + 16*u(v(d4)-{vddl/2})
