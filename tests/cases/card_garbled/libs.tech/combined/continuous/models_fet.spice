* ------------------------------------------------------------------------------
* models_fet.spice            garbled FET cards of the broken kit
* ------------------------------------------------------------------------------

* ---- nfet: unparsable expression in cgso --------------------------------------
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8}
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}

.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7 wmax = 1.01E-3
+ binunit = 2 epsrox = 3.9 toxe = 4.148E-9 ndep = 1.7E17
+ vth0 = 0.5 k1 = 0.6 k2 = -0.03 u0 = 0.03
+ wint = {2.1859E-8+sw_activecd} lint = {1.1932E-8-sw_polycd} dlc = 9.87908E-9 dwc = 0
+ cgso = {2.449068E-10/(sw_func_tox_lv_ratio} cgdo = {2.449068E-10/sw_func_tox_lv_ratio} cf = 1.4067E-12
+ cjs = 1.35E-3 mjs = 0.44 pbs = 0.729 cjsws = 3.67E-11 mjsws = 9E-4 pbsws = 0.2
+ cjswgs = 2.38E-10 mjswgs = 0.8 pbswgs = 0.95578
+ tnom = 30 ute = -1.8134 kt1 = -0.31303 kt1l = 0 kt2 = -0.045313337
.ends sky130_fd_pr__nfet_01v8

* ---- pfet: .model cut short inside its limits ----------------------------------
.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w} delvto = 0

.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax =
.ends sky130_fd_pr__pfet_01v8

* ---- nfet_01v8_lvt: file cut short before .ends ------------------------------
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l = {l} w = {w} delvto = 0

.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax
