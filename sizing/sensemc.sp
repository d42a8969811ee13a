* sense buffer trip, 1000 mismatch instances of sense_inv on one input
.include run.spice
.include ../sense_inv.spice
.option gmin=1e-15 abstol=1e-15

* every instance draws its own mismatch
.subckt ten in vpwr
X0 in out0 vpwr 0 sense_inv
X1 in out1 vpwr 0 sense_inv
X2 in out2 vpwr 0 sense_inv
X3 in out3 vpwr 0 sense_inv
X4 in out4 vpwr 0 sense_inv
X5 in out5 vpwr 0 sense_inv
X6 in out6 vpwr 0 sense_inv
X7 in out7 vpwr 0 sense_inv
X8 in out8 vpwr 0 sense_inv
X9 in out9 vpwr 0 sense_inv
.ends

.subckt hundred in vpwr
X0 in vpwr ten
X1 in vpwr ten
X2 in vpwr ten
X3 in vpwr ten
X4 in vpwr ten
X5 in vpwr ten
X6 in vpwr ten
X7 in vpwr ten
X8 in vpwr ten
X9 in vpwr ten
.ends

X0 in vpwr hundred
X1 in vpwr hundred
X2 in vpwr hundred
X3 in vpwr hundred
X4 in vpwr hundred
X5 in vpwr hundred
X6 in vpwr hundred
X7 in vpwr hundred
X8 in vpwr hundred
X9 in vpwr hundred

Vin in 0 0
Vsupply vpwr 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* OUTPUTS
* A command takes about 1000 words at most, so each hundred gets its own file.
let placed = 0
foreach h 0 1 2 3 4 5 6 7 8 9
  foreach t 0 1 2 3 4 5 6 7 8 9
    foreach u 0 1 2 3 4 5 6 7 8 9
      save x{$h}.x{$t}.out{$u}
      let placed = placed + 1
    end
  end
end

* The sweep runs past VDD, so that an instance which has not tripped at VDD
* still gets a trip. sensemc.tcl interpolates between the 5 mV steps.
let top = 1.25*vdd
dc vin 0 $&top 5m

foreach h 0 1 2 3 4 5 6 7 8 9
  set outputs = ( )
  foreach t 0 1 2 3 4 5 6 7 8 9
    foreach u 0 1 2 3 4 5 6 7 8 9
      set outputs = ( $outputs x{$h}.x{$t}.out{$u} )
    end
  end
  wrdata sweep{$h}.txt $outputs
end

let half = vdd/2
echo "half_v = $&half"
echo "placed = $&placed"
.endc
.end
