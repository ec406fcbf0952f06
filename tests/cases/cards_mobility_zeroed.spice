* cards_mobility.spice as it must read with its mobility degradation terms zeroed, written by hand
.param ua = 1e-9 lua = 2e-9 ua_scale = 1

.subckt small_nfet d g s b l=1 w=1
+ swx_ua = {ua*ua_scale}
Msmall_nfet d g s b small_nfet_model l = {l} w = {w}
+ delvto = {ua_scale*0}

.model small_nfet_model.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6
* mobility
+ UA = 0 LUA = 0 WUA=0 pua= 0
+ ub = 0 lub = 0 wub = 0 pub = 0.0
+ uc = 0 luc = 0 wuc = 0 PUC = 0
+ ud = 0.0 lud = 0 wud = 0 pud = 0

+ lua0 = 5e-9 ua2 = 7e-10 ucs = 1.5 lucs = 0.1 ucste = -4e-3
+ u0 = 0.03 lu0 = 1e-9 up = 0 lp = 1 eu = 1.67 ute = -1.4
* temperature
+ tnom = 30 tempmod = 0 kt1 = -0.37
+ ua1 = 0 lua1 = 0 wua1 = 0 pua1 = 0
+ ub1 = 0 uc1 = 0 UD1 = 0 lub1 = 0

.MODEL small_pfet_model PMOS (LEVEL=54 ua=0 ub=0 uc1=0 vth0=-1.11 u0=0.012)

.model small_level14 nmos level = 14 ua = 0
+ ub = 0 u0 = 0.03

.model small_bsim3 nmos
+ level = 49 ua = -1.99e-9 ub = 1.93e-18 uc = 4.59e-11 ua1 = 3.72e-10

.model small_plain nmos
+ ua = 1e-9 vto = 0.5

.model small_diode d
+ is = 1e-14 ua = whatever
.ends small_nfet
