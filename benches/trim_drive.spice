* ----------------------------------------------------------------------
* trim_drive.spice  trim_control in Icarus driving the SEL lines
* ----------------------------------------------------------------------
* Build the logic first with make logic-cosim.

* ----------------------------------------------------------------------
* Clock, reset and trim pins
* ----------------------------------------------------------------------
* The clock runs for ten cycles around the reset release and then stops,
* which also covers a stopped clock. A clock through the whole 40 us
* would force time steps at every edge. Eight rising edges follow the
* release, two more than a new code needs to reach sel.
Vclk     clk_source   0        pulse(0 {vdd} 1.465u 150p 150p 9.85n 20n 10)
Rclk     clk_source   clk      50
Vrst     rst_source   0        pwl(0 0 1.5u 0 1.5002u {vdd})
Rrst     rst_source   rst_n    1k

* code 8
Rtrim3   trim3        vdd      10k
Rtrim2   trim2        0        10k
Rtrim1   trim1        0        10k
Rtrim0   trim0        0        10k

* ----------------------------------------------------------------------
* trim_control
* ----------------------------------------------------------------------
* XSPICE bridges and d_cosim default to 1 ns delays and edges, far
* slower than the gates they stand for. They are set to what a 130 nm
* input buffer and flip-flop take: 10 ps into the logic, 150 ps from
* clock to output, and 100 ps edges into the drivers.
.model pin_input   adc_bridge  in_low={vdd/2} in_high={vdd/2}
+                              rise_delay=10p fall_delay=10p
.model trim_logic  d_cosim     simulation="ivlng" delay=150p
+                              sim_args=["$ROOT/build/logic/trim_control_cosim.vvp"]
.model sel_output  dac_bridge  out_low=0 out_high={vdd}
+                              t_rise=100p t_fall=100p

* Vectors run from the most significant bit, {clk, rst_n, trim[3:0]} in
* and sel[15:0] out.
Apins    [clk rst_n trim3 trim2 trim1 trim0]
+        [logic_clk logic_rst_n logic_trim3 logic_trim2 logic_trim1 logic_trim0]
+        pin_input
Alogic   [logic_clk logic_rst_n logic_trim3 logic_trim2 logic_trim1 logic_trim0]
+        [logic_sel15 logic_sel14 logic_sel13 logic_sel12
+         logic_sel11 logic_sel10 logic_sel9 logic_sel8
+         logic_sel7 logic_sel6 logic_sel5 logic_sel4
+         logic_sel3 logic_sel2 logic_sel1 logic_sel0]
+        trim_logic
Asel     [logic_sel15 logic_sel14 logic_sel13 logic_sel12
+         logic_sel11 logic_sel10 logic_sel9 logic_sel8
+         logic_sel7 logic_sel6 logic_sel5 logic_sel4
+         logic_sel3 logic_sel2 logic_sel1 logic_sel0]
+        [bridge_sel15 bridge_sel14 bridge_sel13 bridge_sel12
+         bridge_sel11 bridge_sel10 bridge_sel9 bridge_sel8
+         bridge_sel7 bridge_sel6 bridge_sel5 bridge_sel4
+         bridge_sel3 bridge_sel2 bridge_sel1 bridge_sel0]
+        sel_output

* ----------------------------------------------------------------------
* SEL output drivers
* ----------------------------------------------------------------------
* A SEL line carries about 65 fF, mostly the gates of two 1u/2u tap
* switches. The output stage drives it at a fanout of about five, and
* the input stage is a quarter of the output stage.
.subckt sel_driver IN OUT VDD VSS
XMN1     MID      IN       VSS      VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMP1     MID      IN       VDD      VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMN2     OUT      MID      VSS      VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMP2     OUT      MID      VDD      VDD  sg13_lv_pmos  w=4u    l=0.13u ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
.ends sel_driver

Xdrive0  bridge_sel0   sel0     vdd      0        sel_driver
Xdrive1  bridge_sel1   sel1     vdd      0        sel_driver
Xdrive2  bridge_sel2   sel2     vdd      0        sel_driver
Xdrive3  bridge_sel3   sel3     vdd      0        sel_driver
Xdrive4  bridge_sel4   sel4     vdd      0        sel_driver
Xdrive5  bridge_sel5   sel5     vdd      0        sel_driver
Xdrive6  bridge_sel6   sel6     vdd      0        sel_driver
Xdrive7  bridge_sel7   sel7     vdd      0        sel_driver
Xdrive8  bridge_sel8   sel8     vdd      0        sel_driver
Xdrive9  bridge_sel9   sel9     vdd      0        sel_driver
Xdrive10 bridge_sel10  sel10    vdd      0        sel_driver
Xdrive11 bridge_sel11  sel11    vdd      0        sel_driver
Xdrive12 bridge_sel12  sel12    vdd      0        sel_driver
Xdrive13 bridge_sel13  sel13    vdd      0        sel_driver
Xdrive14 bridge_sel14  sel14    vdd      0        sel_driver
Xdrive15 bridge_sel15  sel15    vdd      0        sel_driver
