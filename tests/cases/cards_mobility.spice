* Small model cards for the mobility term rewriting, written for the project's tests
.param ua = 1e-9 lua = 2e-9 ua_scale = 1

.subckt small_nfet d g s b l=1 w=1
+ swx_ua = {ua*ua_scale}
Msmall_nfet d g s b small_nfet_model l = {l} w = {w}
+ delvto = {ua_scale*0}

.model small_nfet_model.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6
* mobility
+ UA = -1.1e-10 LUA = 2.1e-17 WUA=3e-17 pua= -4e-24
+ ub = {2.1e-18+swx_ua} lub = 0 wub = 1.5e-25 pub = 0.0
+ uc = 6e-11 luc = -1e-17 wuc = 0 PUC = 2e-24
+ ud = 0.0 lud = 1e-9 wud = 0 pud = 0

+ lua0 = 5e-9 ua2 = 7e-10 ucs = 1.5 lucs = 0.1 ucste = -4e-3
+ u0 = 0.03 lu0 = 1e-9 up = 0 lp = 1 eu = 1.67 ute = -1.4
* temperature
+ tnom = 30 tempmod = 0 kt1 = -0.37
+ ua1 = 2.0117E-9 lua1 = 1e-16 wua1 = 0 pua1 = -3e-23
+ ub1 = -1.5e-18 uc1 = {-5.9e-11} UD1 = 1e-10 lub1 = 1e-25

.MODEL small_pfet_model PMOS (LEVEL=54 ua=-9.6e-10 ub=1.2e-18 uc1=-6e-11 vth0=-1.11 u0=0.012)

.model small_level14 nmos level = 14 ua = 1.1e-9
+ ub = {ub_base} u0 = 0.03

.model small_bsim3 nmos
+ level = 49 ua = -1.99e-9 ub = 1.93e-18 uc = 4.59e-11 ua1 = 3.72e-10

.model small_plain nmos
+ ua = 1e-9 vto = 0.5

.model small_diode d
+ is = 1e-14 ua = whatever
.ends small_nfet
