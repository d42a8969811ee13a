* gc2t storage node capacitance in hold
.include run.spice
.option gmin=1e-15 abstol=1e-18
.csparam c_wire={c_wire}
.csparam c_metal={c_metal}

* MR gate, RBL and RWL at VDD
Vr r 0 dc {vdd} ac 1
Xmr vdd r vdd 0 mr

* MW on SN, WWL and n-well at VDD, WBL at VSS
Vw w 0 dc {vdd} ac 1
Xmw w vdd 0 vdd mw

Vdd vdd 0 {vdd}

.control
let omega = 2*pi*1e6
let cwire = (c_wire + c_metal)*1e15
echo "v cgg_mr c_mw c_wire c_sn" > table.txt
foreach mv 0 50 100 150 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300
  let v = $mv/1000
  alter vr dc = $&v
  alter vw dc = $&v
  ac lin 1 1e6 1e6
  let cr = -imag(i(vr))/omega*1e15
  let cw = -imag(i(vw))/omega*1e15
  let cs = cr + cw + cwire
  echo "$&v $&cr $&cw $&cwire $&cs" >> table.txt
  if $mv = 100 | $mv = 900 | $mv = 1150
    echo "cgg_mr_ff_at_{$mv}mv = $&cr"
    echo "c_mw_ff_at_{$mv}mv = $&cw"
    echo "c_sn_ff_at_{$mv}mv = $&cs"
  end
end
echo "c_wire_ff = $&cwire"
.endc
.end
