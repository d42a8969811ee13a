* device table of @DEVICE@ at corner @CORNER@, made by tcl/bugram/tables.tcl from tables/gen.spice
.temp 27
.option gmin=1e-15 abstol=1e-18
.include @MODELS@
.include devices.spice

* DC currents: one sweep of VGS for every VBS and VDS, every geometry at once
* AC: 1 V at 1 MHz on the gate, drain or source of its own copy of every geometry

.control
set noaskquit
set appendwrite
set wr_singlescale
option numdgt=7

foreach vbs @VBS@
  alter vb dc = $vbs
  foreach vds @VDS@
    alter vd dc = $vds
    dc vg @VGS_FIRST@ @VGS_LAST@ @VGS_STEP@
    wrdata dc.txt @DC_VECTORS@
    destroy all
  end
end
echo dc done > dc.done

foreach vbs @VBS@
  alter vb dc = $vbs
  foreach vds @VDS@
    alter vd dc = $vds
    foreach vgs @VGS@
      alter vg dc = $vgs
      ac lin 1 1e6 1e6
      wrdata ac.txt @AC_VECTORS@
      destroy all
    end
  end
end
echo ac done > ac.done
.endc
.end
