capacitor ratios of the switched-capacitor network
* ------------------------------------------------------------------------------
* caps.sp    CIN/CF and COFF/CF ratios of both sides
* ------------------------------------------------------------------------------

.include ../circuits/sc_network.sp

* The summing nodes are held by sources, so each charge goes through its
* capacitor alone and the switch and wire capacitances of the plates drop out.
* One network each for CIN, CF and the two COFF sides, in transfer A.

* supplies and static lines
Vdd   vdd   0 {vdd}
Vvcm  vcm   0 {vdd/2}
Vref  vref  0 1.2
Von   on    0 {vdd}
Voff  off   0 0

* CIN: both npn nodes driven
Vq1a  q1a   0 0.7 ac 1
Vq2a  q2a   0 0.7 ac 1
Vspa  spa   0 {vdd/2}
Vsna  sna   0 {vdd/2}
Xcin  vdd 0 on off q1a q2a spa sna vcm vcm vcm vref
+ off on on off off on off on on off on off sc_network

* CF: both outputs driven, each facing the other side's plate
Vq1b  q1b   0 0.7
Vq2b  q2b   0 0.7
Vspb  spb   0 {vdd/2}
Vsnb  snb   0 {vdd/2}
Voutp outpb 0 {vdd/2} ac 1
Voutn outnb 0 {vdd/2} ac 1
Xcf   vdd 0 on off q1b q2b spb snb outpb outnb vcm vref
+ off on on off off on off on on off on off sc_network

* COFF, p side: reference on refp
Vq1c  q1c   0 0.7
Vq2c  q2c   0 0.7
Vspc  spc   0 {vdd/2}
Vsnc  snc   0 {vdd/2}
Vrefc refc  0 1.2 ac 1
Xcoffp vdd 0 on off q1c q2c spc snc vcm vcm vcm refc
+ off on on off off on off on on off on off sc_network

* COFF, n side: off low puts the reference on refn
Vq1d  q1d   0 0.7
Vq2d  q2d   0 0.7
Vspd  spd   0 {vdd/2}
Vsnd  snd   0 {vdd/2}
Vrefd refd  0 1.2 ac 1
Xcoffn vdd 0 on off q1d q2d spd snd vcm vcm vcm refd
+ off on on off off on off on on off off on sc_network

.control
ac lin 1 10k 10k
let cin_p  = mag(i(Vspa))
let cin_n  = mag(i(Vsna))
let cf_p   = mag(i(Vspb))
let cf_n   = mag(i(Vsnb))
let coff_p = mag(i(Vspc))
let coff_n = mag(i(Vsnd))

* each ratio on both sides, the one farther from its design value
let input_p  = cin_p/cf_p
let input_n  = cin_n/cf_n
let offset_p = coff_p/cf_p
let offset_n = coff_n/cf_n
let cin_over_cf  = input_p
let coff_over_cf = offset_p
if abs(input_n - 5) gt abs(input_p - 5)
  let cin_over_cf = input_n
end
if abs(offset_n - 0.3) gt abs(offset_p - 0.3)
  let coff_over_cf = offset_n
end
let voff_v = 4*coff_over_cf*1.2
let cin_pf = 1e12*cin_p/(2*pi*10e3)
echo "cin_over_cf = $&cin_over_cf"
echo "coff_over_cf = $&coff_over_cf"
echo "voff_v = $&voff_v"
echo "cin_pf = $&cin_pf"

* each capacitor, for the model
let scale = 1e12/(2*pi*10e3)
let cin_p_pf  = scale*cin_p
let cin_n_pf  = scale*cin_n
let cf_p_pf   = scale*cf_p
let cf_n_pf   = scale*cf_n
let coff_p_pf = scale*coff_p
let coff_n_pf = scale*coff_n
echo "cin_p_pf = $&cin_p_pf"
echo "cin_n_pf = $&cin_n_pf"
echo "cf_p_pf = $&cf_p_pf"
echo "cf_n_pf = $&cf_n_pf"
echo "coff_p_pf = $&coff_p_pf"
echo "coff_n_pf = $&coff_n_pf"
.endc

.end
