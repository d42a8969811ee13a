* gc2t read of 40 columns, mismatch samples
.include run.spice
.include cell.spice
.include column.spice
.option gmin=1e-15 abstol=1e-15
.csparam span={span}

* every column draws its own devices
.subckt eight rwl pre set lsel lone vdd
X1 rbl1 rwl pre set lsel lone vdd column
X2 rbl2 rwl pre set lsel lone vdd column
X3 rbl3 rwl pre set lsel lone vdd column
X4 rbl4 rwl pre set lsel lone vdd column
X5 rbl5 rwl pre set lsel lone vdd column
X6 rbl6 rwl pre set lsel lone vdd column
X7 rbl7 rwl pre set lsel lone vdd column
X8 rbl8 rwl pre set lsel lone vdd column
.ends

Xa rwl pre set lsel lone vdd eight
Xb rwl pre set lsel lone vdd eight
Xc rwl pre set lsel lone vdd eight
Xd rwl pre set lsel lone vdd eight
Xe rwl pre set lsel lone vdd eight

.control
let t50 = 2.1n
tran 0.1n $&span

let t5 = t50 + 5n
let tsense = t50 + t_sense
let t15 = t50 + 15n
let t20 = t50 + 20n
let tend = span - 10p
let tlast = tend - 2n
let at5 = vector(40)*0
let atsense = vector(40)*0
let at15 = vector(40)*0
let at20 = vector(40)*0
let icell = vector(40)*0
let k = 0
echo "sample rbl_5ns rbl_sense rbl_15ns rbl_20ns sn_sense icell_end" > table.txt
foreach group a b c d e
  foreach n 1 2 3 4 5 6 7 8
    let line = v(x{$group}.rbl{$n})
    let sn = v(x{$group}.x{$n}.sn0)
    let cell = i(v.x{$group}.x{$n}.vsense)
    meas tran r5 find line at=$&t5
    meas tran rs find line at=$&tsense
    let r15 = 0
    let r20 = 0
    if span > t20
      meas tran r15 find line at=$&t15
      meas tran r20 find line at=$&t20
    end
    meas tran ss find sn at=$&tsense
    meas tran ie avg cell from=$&tlast to=$&tend
    let at5[k] = r5
    let atsense[k] = rs
    let at15[k] = r15
    let at20[k] = r20
    let ic = -ie*1e6
    let icell[k] = ic
    echo "$&k $&r5 $&rs $&r15 $&r20 $&ss $&ic" >> table.txt
    let k = k + 1
  end
end

let high = vecmax(atsense)
let low = vecmin(atsense)
echo "rbl_v_at_sense_max = $&high"
echo "rbl_v_at_sense_min = $&low"
let high = vecmax(at5)
let low = vecmin(at5)
echo "rbl_v_at_5ns_max = $&high"
echo "rbl_v_at_5ns_min = $&low"
if span > t20
  let high = vecmax(at15)
  let low = vecmin(at15)
  echo "rbl_v_at_15ns_max = $&high"
  echo "rbl_v_at_15ns_min = $&low"
  let high = vecmax(at20)
  let low = vecmin(at20)
  echo "rbl_v_at_20ns_max = $&high"
  echo "rbl_v_at_20ns_min = $&low"
end
let high = vecmax(icell)
echo "icell_ua_at_end_max = $&high"
.endc
.end
