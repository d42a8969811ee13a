* MW leakage in hold, 40 mismatch samples
.include run.spice
.option gmin=1e-15 abstol=1e-18
* With the default abstol of 1 pA the branch current of a source can stop
* converging long before it reaches the fA of the leakage.

* every instance draws its own Vt offset
.subckt sample sn wbl vdd
Vm sn d 0
Xmw d vdd wbl vdd mw
.ends

.subckt eight sn wbl vdd
X1 sn wbl vdd sample
X2 sn wbl vdd sample
X3 sn wbl vdd sample
X4 sn wbl vdd sample
X5 sn wbl vdd sample
X6 sn wbl vdd sample
X7 sn wbl vdd sample
X8 sn wbl vdd sample
.ends

Xa sn wbl vdd eight
Xb sn wbl vdd eight
Xc sn wbl vdd eight
Xd sn wbl vdd eight
Xe sn wbl vdd eight

Vsn sn 0 0
Vwbl wbl 0 {wbl}
Vdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
dc vsn 0 1.3 0.005

* current into SN of each sample
set samples = ( )
let at0 = vector(40)*0
let settle = vector(40)*0
let missing = 0
let k = 0
foreach group a b c d e
  foreach n 1 2 3 4 5 6 7 8
    let s{$group}{$n} = -i(v.x{$group}.x{$n}.vm)
    set samples = ( $samples s{$group}{$n} )
    let current = s{$group}{$n}
    meas dc i0 find current at=0
    let at0[k] = i0*1e15
    if vecmax(current) > 0 & vecmin(current) < 0
      meas dc vcross when current=0 cross=1
      let settle[k] = vcross
    else
      let missing = missing + 1
    end
    let k = k + 1
  end
end
wrdata table.txt $samples

let worst = vecmax(at0)
let best = vecmin(at0)
echo "isn_fa_at_0mv_max = $&worst"
echo "isn_fa_at_0mv_min = $&best"
if wbl < 0.1
  let lowest = vecmin(settle)
  let highest = vecmax(settle)
  echo "v_settle_v_min = $&lowest"
  echo "v_settle_v_max = $&highest"
  echo "samples_without_settle = $&missing"
end
.endc
.end
