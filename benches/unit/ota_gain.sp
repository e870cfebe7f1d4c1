OTA incremental differential gain across the output swing, with the real bias

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE vdd 0 bias
XMB IOTA_B IOTA_B vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* AMPLIFIER WITH SERVOED OPERATING POINT
* ideal stand-ins, unit bench only: one slow servo sets the differential output to the target,
* another holds the output common mode at VCM in place of the switched-capacitor loop
.param target=0
Xota inp inn outp outn IOTA_A vdd sense ctrl vdd 0 ota
Rsense sense vcm 1e9
Bservo drive 0 v=-0.3*tanh(3*v(outputdm_slow))
Boutputdm outputdm 0 v=v(outp)-v(outn)-target
Rservo outputdm outputdm_slow 1e9
Cservo outputdm_slow 0 1
Vac acin 0 dc 0 ac 1
Binp inp 0 v=v(VCMI)+(v(drive)+v(acin))/2
Binn inn 0 v=v(VCMI)-(v(drive)+v(acin))/2
Bcm ctrl_raw 0 v=0.9*(1 + tanh(100*(v(outputcm_slow) - v(vcm))))
Boutputcm outputcm 0 v=(v(outp)+v(outn))/2
Rcm outputcm outputcm_slow 1e9
Ccm outputcm_slow 0 1
Vctrl ctrl_raw ctrl 0
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

.control
* Targets of the differential output: 0, +-472 mV and +-600 mV.
foreach index 0 1 2 3 4
  let level = ($index eq 1)*0.472 - ($index eq 2)*0.472 + ($index eq 3)*0.6 - ($index eq 4)*0.6
  alterparam target = $&level
  reset
  op
  let fold = v(xota.xcore.foldp)
  let fold_n = v(xota.xcore.foldn)
  let vcasn = v(xota.xcore.vcasn)
  let outp_v = v(outp)
  let outn_v = v(outn)
  let offset = (v(inp) - v(inn))*1e3
  echo "point $&level fold $&fold $&fold_n vcasn $&vcasn out $&outp_v $&outn_v offset_mv $&offset"
  set fold_value = "$&fold"
  set offset_value = "$&offset"
  ac lin 1 1k 1k
  let gain = db(mag((v(outp)-v(outn))/v(acin)))
  echo "gain $&level $&gain"
  if $index = 0
    echo "gain_zero_db = $&gain"
    echo "fold_v = $fold_value"
    echo "offset_mv = $offset_value"
  end
  if $index = 1
    echo "gain_up_472_db = $&gain"
  end
  if $index = 2
    echo "gain_down_472_db = $&gain"
  end
  if $index = 3
    echo "gain_up_600_db = $&gain"
  end
  if $index = 4
    echo "gain_down_600_db = $&gain"
  end
end
.endc
.end
