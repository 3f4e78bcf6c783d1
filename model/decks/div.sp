Chevlo model block run, divider ratio at each code and speed-up capacitor
* ============================================================================
* div.sp : divider transfer from VOUT to an unloaded FB
* ============================================================================
* The TRIM inputs sit at VIN or VSS with no source resistance, since they
* draw no DC current. The operating point runs at every code, and the AC
* transfer at codes 0, 16 and 31, appended to one file in that order.

* --- Supply, output and code -----------------------------------------------------
vsup   vin    0      {vdd}
vout   vout   0      dc 1.2 ac 1
vt4    trim4  0      0
vt3    trim3  0      0
vt2    trim2  0      0
vt1    trim1  0      0
vt0    trim0  0      0

xdiv   vin 0 vout fb trim4 trim3 trim2 trim1 trim0  chevlo_div

.csparam vhigh = {vdd}

.options klu

.control
set num_threads=1
save v(fb) v(vout) i(vout)

* --- Ratio and current at every code, transfer at codes 0, 16 and 31 -------------
* The sources are altered, not re-parsed, because a reset costs 0.5 s.
set appendwrite
foreach code_now 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $code_now
  let level = vhigh * (floor(code / 16) - 2 * floor(code / 32))
  alter vt4 dc = $&level
  let level = vhigh * (floor(code / 8) - 2 * floor(code / 16))
  alter vt3 dc = $&level
  let level = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  alter vt2 dc = $&level
  let level = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  alter vt1 dc = $&level
  let level = vhigh * (code - 2 * floor(code / 2))
  alter vt0 dc = $&level
  op
  let iout = -i(vout)
  let vfb = v(fb)
  let vdrive = v(vout)
  echo "div_dc code = $code_now vout = $&vdrive vfb = $&vfb iout = $&iout"
  if code eq 0 or code eq 16 or code eq 31
    ac dec 5 1k 1g
    wrdata div_ac.txt v(fb) i(vout)
    echo "div_ac code = $code_now"
  end
end
unset appendwrite
.endc
.end
