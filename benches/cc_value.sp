Insera cc_value: Cc from VOUT to CX and the parasitic of CX to ground

* Cc: VOUT driven through 10 Ohm, CX held at 0.5 V through 5 kOhm, about 1/gm of the cascode
vsa drive_a 0 dc 3.3 ac 1
rsa drive_a vout_a 10
vha hold_a 0 dc 0.5
rha cx_a hold_a 5k
xa vout_a cx_a insera_cc

* CX total: CX driven through 5 kOhm, VOUT held at 3.3 V through 10 Ohm
vsb drive_b 0 dc 0.5 ac 1
rsb drive_b cx_b 5k
vhb hold_b 0 dc 3.3
rhb vout_b hold_b 10
xb vout_b cx_b insera_cc

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * frequency
let ctot = imag((v(drive_b) - v(cx_b)) / 5k / v(cx_b)) / omega

* KCL at CX in the first run: i(R) = j w (Cc v(vout) - Ctot v(cx)), solved for Cc
let cc = real((v(cx_a) / 5k / j(omega) + ctot * v(cx_a)) / v(vout_a))
let cc_pf = cc * 1e12
let cx_par_ff = (ctot - cc) * 1e15
echo "cc_pf = $&cc_pf"
echo "cx_par_ff = $&cx_par_ff"
.endc
.end
