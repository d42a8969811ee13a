* gc2t load on RBL per cell in hold
.include run.spice
.include cell.spice
.option gmin=1e-15 abstol=1e-18
.csparam c_rbl_line={c_rbl_line}
.csparam v1_fresh={v1_fresh}

* SN held at a 0 or a fresh 1, RWL at VDD, AC on RBL
Vrbl rbl 0 dc {vdd} ac 1
Vsn sn 0 dc 0.1
Xcell sn vdd 0 vdd rbl vdd gc2t
Vdd vdd 0 {vdd}

.control
let omega = 2*pi*1e6
let line = c_rbl_line*1e15
echo "c_line_ff = $&line"
foreach mv 500 900
  let v = $mv/1000
  alter vrbl dc = $&v

  alter vsn dc = 0.1
  ac lin 1 1e6 1e6
  let zero = -imag(i(vrbl))/omega*1e15
  echo "c_cell_ff_sn0_at_{$mv}mv = $&zero"
  set zero = "$&zero"

  alter vsn dc = $&v1_fresh
  ac lin 1 1e6 1e6
  let one = -imag(i(vrbl))/omega*1e15
  echo "c_cell_ff_sn1_at_{$mv}mv = $&one"

  * column of 16 rows with one 0 and 15 fresh 1s
  let column = 16*line + $zero + 15*one
  echo "c_rbl_ff_at_{$mv}mv = $&column"
end
.endc
.end
