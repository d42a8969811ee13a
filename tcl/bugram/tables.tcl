namespace eval ::bugram::tables {
    # GRID
    # Voltages are those of an n-type device. A p-type device is driven with
    # every source reversed, so its table holds -VGS, -VDS, -VBS and the
    # currents out of its terminals.
    variable widths  {0.42 0.84 1.26}
    variable lengths {0.15 0.18 0.25 0.35 0.5}
    variable vgs_first -0.9
    variable vgs_last  2.2
    variable vgs_step  0.1
    variable vds {0 0.05 0.1 0.2 0.3 0.45 0.6 0.75 0.9 1.05 1.2 1.3}
    variable vbs {-0.9 -0.75 -0.6 -0.45 -0.3 -0.15 0 0.1 0.2 0.3 0.4}
    # The drawn diffusion of the tile beside each gate, 0.265 um long.
    variable side 0.265
    variable columns {w l vgs vds vbs id is cgg cgd cgs cdg csg cdd css cdb csb}
    variable corners {tt ss ff sf fs}
    variable first_line "# made by tables/gen.spice through tcl/bugram/tables.tcl"
    variable loaded
    array set loaded {}
    # Tables are made under build/tables; another location is only read.
    variable location ""
}

proc ::bugram::tables::vgs_values {} {
    variable vgs_first
    variable vgs_last
    variable vgs_step
    set count [expr {round(($vgs_last - $vgs_first) / $vgs_step) + 1}]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [format %.4g [expr {$vgs_first + $k * $vgs_step}]]
    }
    return $values
}

proc ::bugram::tables::geometries {} {
    variable widths
    variable lengths
    set result {}
    foreach w $widths {
        foreach l $lengths {
            lappend result $w $l
        }
    }
    return $result
}

proc ::bugram::tables::folder {kit corner} {
    return [file join [top] $kit $corner]
}

proc ::bugram::tables::top {} {
    variable location
    if {$location eq ""} {
        return [file join $::bugram::root build tables]
    }
    return $location
}

proc ::bugram::tables::made_here {} {
    variable location
    return [expr {$location eq ""}]
}

proc ::bugram::tables::path {kit corner device} {
    return [file join [folder $kit $corner] $device.tsv]
}

# Model include of one corner: the FET part of the combined library, as in
# sizing/Makefile, which loads in a fraction of a second.
proc ::bugram::tables::models {kit corner} {
    variable corners
    if {$kit ne "sky130"} {
        error "tables: no models for kit $kit; allowed: sky130"
    }
    if {$corner ni $corners} {
        error "tables: unknown corner $corner; allowed: [join $corners {, }]"
    }
    set pdk [::bugram::options::pdk_root tables]
    set continuous [file join $pdk sky130A libs.tech combined continuous]
    set parameters [file join $continuous parameters_fet_$corner.spice]
    if {![file readable $parameters]} {
        error "tables: no corner $corner under $continuous"
    }
    set text "* corner $corner, FET models of the combined library\n"
    append text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach name [list parameters_fet_$corner parameters_res_nom parameters_cap_nom models_global models_fet] {
        append text ".include [file join $continuous $name.spice]\n"
    }
    return $text
}

# DECK
# Every geometry has three copies on the common nodes, with 1 V AC on its
# gate, drain or source. The DC currents are read from the ammeters of the
# first. The ammeters and AC sources of a p-type device are reversed with its
# supplies, so that every capacitance reads -Im(I)/w whatever the polarity.
proc ::bugram::tables::devices {kit device} {
    variable side
    if {$kit ni [::bugram::kits]} {
        error "tables: unknown kit $kit; allowed: [join [::bugram::kits] {, }]"
    }
    set info [::bugram::kit::${kit}::device $device]
    set model [::bugram::kit::${kit}::model_name $device]
    set n [expr {[dict get $info type] eq "n"}]

    set lines {}
    foreach node {g d s b} {
        lappend lines [Source $n v$node $node 0]
    }
    set k 0
    foreach {w l} [geometries] {
        incr k
        set area [format %.6g [expr {$w * $side}]]
        set perimeter [format %.6g [expr {$w + 2 * $side}]]
        set sizes "w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"

        # ammeters run from the common node into the device, AC sources the other way
        lappend lines [Source $n vgg$k gg$k g 1] [Source $n vgd$k d gd$k] [Source $n vgs$k s gs$k]
        lappend lines "xg$k gd$k gg$k gs$k b $model $sizes"
        lappend lines [Source $n vdd$k dd$k d 1] [Source $n vdg$k g dg$k] [Source $n vdb$k b db$k]
        lappend lines "xd$k dd$k dg$k s db$k $model $sizes"
        lappend lines [Source $n vss$k ss$k s 1] [Source $n vsg$k g sg$k] [Source $n vsb$k b sb$k]
        lappend lines "xs$k d sg$k ss$k sb$k $model $sizes"
    }
    return "[join $lines \n]\n"
}

proc ::bugram::tables::Source {n name plus minus {ac 0}} {
    set stimulus [expr {$ac ? " ac 1" : ""}]
    if {$n} {
        return "$name $plus $minus dc 0$stimulus"
    }
    return "$name $minus $plus dc 0$stimulus"
}

proc ::bugram::tables::deck {kit corner device} {
    Known $kit $corner $device
    variable vds
    variable vbs
    variable vgs_first
    variable vgs_last
    variable vgs_step
    set template [file join $::bugram::root tables gen.spice]
    if {![file readable $template]} {
        error "tables: no control script $template"
    }
    set channel [open $template]
    set text [read $channel]
    close $channel

    set count [llength [geometries]]
    set dc {}
    set ac {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        lappend dc i(vgd$k) i(vgs$k)
        foreach name {vgg vgd vgs vdd vdg vdb vss vsg vsb} {
            lappend ac i($name$k)
        }
    }
    return [string map [list @DEVICE@ $device @CORNER@ $corner @MODELS@ models.spice \
        @VBS@ $vbs @VDS@ $vds @VGS@ [vgs_values] \
        @VGS_FIRST@ $vgs_first @VGS_LAST@ $vgs_last @VGS_STEP@ $vgs_step \
        @DC_VECTORS@ $dc @AC_VECTORS@ $ac] $text]
}

# RUNS
# One folder and one ngspice thread a table, as many at once as there are jobs.
proc ::bugram::tables::make {kit corners devices {jobs 0}} {
    variable progress
    if {![made_here]} {
        return 0
    }
    set dirs {}
    set jobs_of {}
    foreach corner $corners {
        foreach device $devices {
            Known $kit $corner $device
            if {![file exists [path $kit $corner $device]]} {
                set dir [Start $kit $corner $device]
                lappend dirs $dir
                dict set jobs_of $dir [list $corner $device]
            }
        }
    }
    set progress [dict create done 0 total [llength $dirs] failures {}]
    ::bugram::runs::pool $dirs run.spice $jobs [list ::bugram::tables::Finished $kit $jobs_of]
    set failures [dict get $progress failures]
    if {[llength $failures]} {
        error [lindex $failures 0]
    }
    return [llength $dirs]
}

proc ::bugram::tables::Finished {kit jobs_of dir status seconds} {
    variable progress
    lassign [dict get $jobs_of $dir] corner device
    dict incr progress done
    set count "\[[dict get $progress done]/[dict get $progress total]\]"
    if {[catch {Finish $kit $corner $device $dir} message]} {
        dict lappend progress failures $message
        puts "$count table $corner $device: failed"
    } else {
        puts "$count table $corner $device: [expr {round($seconds)}] s"
    }
    flush stdout
}

proc ::bugram::tables::Start {kit corner device} {
    set dir [::bugram::runs::folder [file join [folder $kit $corner] $device.run] run.spice [deck $kit $corner $device]]
    Write [file join $dir models.spice] [models $kit $corner]
    Write [file join $dir devices.spice] [devices $kit $device]
    return $dir
}

proc ::bugram::tables::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The two sweeps come back in the order of the loops in gen.spice, VBS
# outermost, and are joined here into one row a bias point.
proc ::bugram::tables::Finish {kit corner device dir} {
    variable widths
    variable lengths
    variable vds
    variable vbs
    variable columns
    variable first_line
    set table [path $kit $corner $device]
    set log [file join $dir out.log]
    set status [string trim [Read [file join $dir status]]]
    if {$status ne "0"} {
        error "tables: ngspice failed on $corner $device (exit $status), see $log"
    }
    foreach line [split [Read $log] \n] {
        if {[regexp -nocase {^\s*error|error:|fatal|singular matrix|timestep too small} $line]} {
            error "tables: $corner $device: $line (in $log)"
        }
    }
    foreach name {dc.done ac.done} {
        if {![file exists [file join $dir $name]]} {
            error "tables: ngspice stopped before $name on $corner $device, see $log"
        }
    }

    set vgs [vgs_values]
    set geometries [geometries]
    set count [expr {[llength $geometries] / 2}]
    set points [expr {[llength $vbs] * [llength $vds] * [llength $vgs]}]
    set dc [Numbers [file join $dir dc.txt] $points [expr {1 + 2 * $count}]]
    # every AC vector is complex, the frequency is not
    set ac [Numbers [file join $dir ac.txt] $points [expr {1 + 18 * $count}]]
    set omega [expr {2 * acos(-1) * 1e6}]

    set rows {}
    set k -1
    foreach {w l} $geometries {
        incr k
        set point 0
        foreach b $vbs {
            foreach d $vds {
                foreach g $vgs {
                    set dcrow [lindex $dc $point]
                    set acrow [lindex $ac $point]
                    incr point
                    set swept [lindex $dcrow 0]
                    if {abs($swept - $g) > 1e-6} {
                        error "tables: $corner $device: DC sweep point $point is at VGS $swept, not $g"
                    }
                    set id [lindex $dcrow [expr {1 + 2 * $k}]]
                    set is [lindex $dcrow [expr {2 + 2 * $k}]]
                    set caps {}
                    foreach index {0 1 2 3 4 5 6 7 8} {
                        set imaginary [lindex $acrow [expr {1 + 18 * $k + 2 * $index + 1}]]
                        lappend caps [expr {-$imaginary / $omega * 1e15}]
                    }
                    lassign $caps cgg cdg csg cdd cgd cdb css cgs csb
                    lappend rows [format "%s\t%s\t%s\t%s\t%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                        $w $l $g $d $b $id $is $cgg $cgd $cgs $cdg $csg $cdd $css $cdb $csb]
                }
            }
        }
    }
    set model [::bugram::kit::${kit}::model_name $device]
    set text "$first_line: $kit $corner $device ($model), 27 C, gmin 1e-15, currents in A, capacitances in fF\n"
    append text "# w $widths\n# l $lengths\n"
    append text "# vgs $vgs\n# vds $vds\n# vbs $vbs\n"
    append text "[join $columns \t]\n"
    append text "[join $rows \n]\n"
    Write $table.tmp $text
    file rename -force $table.tmp $table
    load_file [file normalize $table] $table
}

proc ::bugram::tables::Read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a wrdata file, each checked for its count of numbers.
proc ::bugram::tables::Numbers {path rows width} {
    if {![file readable $path]} {
        error "tables: no output $path"
    }
    set result {}
    set number 0
    foreach line [split [string trim [Read $path]] \n] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "tables: $path line $number has [llength $values] values, not $width"
        }
        lappend result $values
    }
    if {[llength $result] != $rows} {
        error "tables: $path has [llength $result] rows, not $rows"
    }
    return $result
}

# LOOKUP
# A table is made on first use and read once while the interpreter runs.
# Its handle is the table's full path, so that tables of two folders never mix.
proc ::bugram::tables::open_table {kit corner device {jobs 0}} {
    variable loaded
    Known $kit $corner $device
    set file [path $kit $corner $device]
    set handle [file normalize $file]
    if {[info exists loaded($handle)]} {
        return $handle
    }
    if {![file exists $file] && [made_here]} {
        make $kit [list $corner] [list $device] $jobs
    }
    load_file $handle $file
    return $handle
}

# Kit, corner and device, each refused with what is allowed.
proc ::bugram::tables::Known {kit corner device} {
    variable corners
    if {$kit ni [::bugram::kits]} {
        error "tables: unknown kit $kit; allowed: [join [::bugram::kits] {, }]"
    }
    if {$corner ni $corners} {
        error "tables: unknown corner $corner; allowed: [join $corners {, }]"
    }
    if {[catch {::bugram::kit::${kit}::device $device} message]} {
        error "tables: $message"
    }
}

proc ::bugram::tables::load_file {handle file} {
    variable loaded
    variable columns
    variable first_line
    variable data
    variable axes
    if {![file readable $file]} {
        error "tables: no table $file"
    }
    set text [Read $file]
    set head {}
    set start 0
    for {set k 0} {$k < 7} {incr k} {
        set end [string first \n $text $start]
        if {$end < 0} {
            error "tables: $file ends at line [expr {$k + 1}], inside its header"
        }
        lappend head [string range $text $start $end-1]
        set start [expr {$end + 1}]
    }
    if {![string match "$first_line*" [lindex $head 0]]} {
        error "tables: $file line 1 does not name its generator"
    }
    set axis {}
    foreach name {w l vgs vds vbs} line [lrange $head 1 5] number {2 3 4 5 6} {
        set words [split $line " "]
        set least [expr {$name in {w l} ? 3 : 4}]
        if {[lrange $words 0 1] ne [list # $name] || [llength $words] < $least} {
            set count [expr {$name in {w l} ? "one value" : "two values"}]
            error "tables: $file line $number is not the axis '# $name' with $count or more"
        }
        set values [lrange $words 2 end]
        foreach value $values {
            if {![::bugram::design::is_number $value]} {
                error "tables: $file line $number: '$value' is not a decimal number"
            }
        }
        if {$values ne [lsort -real -unique $values]} {
            error "tables: $file line $number: the $name axis is not rising"
        }
        dict set axis $name $values
    }
    if {[lindex $head 6] ne [join $columns \t]} {
        error "tables: $file line 7 is not the header [join $columns { }]"
    }

    set geometries {}
    foreach w [dict get $axis w] {
        foreach l [dict get $axis l] {
            lappend geometries $w $l
        }
    }
    set per_geometry [expr {[llength [dict get $axis vbs]] * [llength [dict get $axis vds]] * [llength [dict get $axis vgs]]}]
    set rows [expr {$per_geometry * [llength $geometries] / 2}]
    set width [llength $columns]

    # A table that was read whole once is kept as a flat list under
    # build/tables/values, valid while the table keeps its length and CRC.
    set stamp "# values of $file: [string length $text] [zlib crc32 $text]"
    set cache [file join $::bugram::root build tables values [string map {/ _} [file normalize $file]].values]
    set flat ""
    if {[file readable $cache]} {
        set cached [Read $cache]
        set newline [string first \n $cached]
        if {[string range $cached 0 $newline-1] eq $stamp} {
            set flat [string range $cached $newline+1 end]
            if {[llength $flat] != $rows * $width} {
                set flat ""
            }
        }
    }

    if {$flat eq ""} {
        set body [string range $text $start end]
        set lines [regexp -all -line {^} [string trimright $body \n]]
        if {[string trim $body] eq ""} {
            set lines 0
        }
        if {$lines != $rows} {
            error "tables: $file has [expr {$lines + 7}] lines, not [expr {$rows + 7}] (truncated?)"
        }

        # Every row must be exactly width decimals. The slow search for the
        # line only runs when the count says one is wrong.
        set decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
        set pattern "^${decimal}(?:\t${decimal}){[expr {$width - 1}]}\$"
        if {[regexp -all -line $pattern $body] != $rows} {
            set number 7
            foreach line [split $body \n] {
                incr number
                if {![regexp $pattern $line]} {
                    set fields [llength [split $line \t]]
                    if {$fields != $width} {
                        error "tables: $file line $number has $fields fields, not $width"
                    }
                    error "tables: $file line $number holds a value that is not a decimal number"
                }
            }
        }
        set flat [string map {\t " " \n " "} $body]
        if {[llength $flat] != $rows * $width} {
            error "tables: $file holds [llength $flat] values, not [expr {$rows * $width}]"
        }
        Grid $file $flat $axis $geometries
        Offsets $handle $file $flat $axis $geometries
        file mkdir [file dirname $cache]
        Write $cache.tmp "$stamp\n$flat"
        file rename -force $cache.tmp $cache
    } else {
        Offsets $handle $file $flat $axis $geometries
    }
    set vgs [dict get $axis vgs]
    set step [expr {[lindex $vgs 1] - [lindex $vgs 0]}]
    set uniform 1
    for {set k 1} {$k < [llength $vgs]} {incr k} {
        if {abs([lindex $vgs $k] - [lindex $vgs 0] - $k * $step) > 1e-6} {
            set uniform 0
        }
    }
    dict set axis uniform $uniform
    dict set axis step $step
    set axes($handle) $axis
    set data($handle) $flat
    set loaded($handle) $file
}

# Every row must sit at its own point of the grid. This runs once, before a
# table is cached.
proc ::bugram::tables::Grid {file flat axis geometries} {
    variable columns
    set width [llength $columns]
    set index 0
    set number 8
    foreach {w l} $geometries {
        foreach b [dict get $axis vbs] {
            foreach d [dict get $axis vds] {
                foreach g [dict get $axis vgs] {
                    lassign [lrange $flat $index [expr {$index + 4}]] fw fl fg fd fb
                    if {$fw != $w || $fl != $l || abs($fg - $g) > 1e-6 || abs($fd - $d) > 1e-6 || abs($fb - $b) > 1e-6} {
                        error "tables: $file line $number is at W $fw L $fl VGS $fg VDS $fd VBS $fb, not W $w L $l VGS $g VDS $d VBS $b"
                    }
                    incr index $width
                    incr number
                }
            }
        }
    }
}

# Offset of each geometry in the flat list of values.
proc ::bugram::tables::Offsets {handle file flat axis geometries} {
    variable offsets
    variable columns
    set per_geometry [expr {[llength [dict get $axis vbs]] * [llength [dict get $axis vds]] * [llength [dict get $axis vgs]]}]
    set k 0
    foreach {w l} $geometries {
        set offsets($handle,[format %g $w],[format %g $l]) [expr {$k * $per_geometry * [llength $columns]}]
        incr k
    }
}

# Index and fraction of x on an axis, refused past either end.
proc ::bugram::tables::Locate {axis values x} {
    set last [expr {[llength $values] - 1}]
    set first [lindex $values 0]
    set end [lindex $values $last]
    if {$x < $first - 1e-9 || $x > $end + 1e-9} {
        error "tables: [string toupper $axis] [format %.4g $x] V lies past the grid ($first V to $end V)"
    }
    set index 0
    while {$index < $last - 1 && [lindex $values $index+1] <= $x} {
        incr index
    }
    set x0 [lindex $values $index]
    set x1 [lindex $values $index+1]
    return [list $index [expr {max(0.0, min(1.0, ($x - $x0) / ($x1 - $x0)))}]]
}

# One column at a bias point, interpolated between the eight grid points
# around it: linear for a capacitance, in log |I| for a current where all
# eight share a sign, linear where they do not.
proc ::bugram::tables::value {handle w l name vgs vds vbs} {
    variable data
    variable offsets
    variable columns
    variable axes
    if {[string is double -strict $w] && [string is double -strict $l]} {
        set w [format %g $w]
        set l [format %g $l]
    }
    if {![info exists offsets($handle,$w,$l)]} {
        if {![info exists data($handle)]} {
            error "tables: no table $handle is open"
        }
        error "tables: $handle holds no W $w L $l; allowed W [join [dict get $axes($handle) w] {, }] and L [join [dict get $axes($handle) l] {, }]"
    }
    set column [lsearch -exact $columns $name]
    if {$column < 5} {
        error "tables: no column $name; allowed: [join [lrange $columns 5 end] {, }]"
    }
    set axis $axes($handle)
    set gates [dict get $axis vgs]
    set ng [llength $gates]
    if {[dict get $axis uniform]} {
        set first [lindex $gates 0]
        if {$vgs < $first - 1e-9 || $vgs > [lindex $gates end] + 1e-9} {
            error "tables: VGS [format %.4g $vgs] V lies past the grid ($first V to [lindex $gates end] V)"
        }
        set position [expr {($vgs - $first) / [dict get $axis step]}]
        set ig [expr {max(0, min(int(floor($position)), $ng - 2))}]
        set fg [expr {max(0.0, min(1.0, $position - $ig))}]
    } else {
        lassign [Locate vgs $gates $vgs] ig fg
    }
    lassign [Locate vds [dict get $axis vds] $vds] id fd
    lassign [Locate vbs [dict get $axis vbs] $vbs] ib fb

    set nd [llength [dict get $axis vds]]
    set width [llength $columns]
    set offset [expr {$offsets($handle,$w,$l) + $column}]
    set corners {}
    foreach b {0 1} {
        foreach d {0 1} {
            set base [expr {$offset + ((($ib + $b) * $nd + $id + $d) * $ng + $ig) * $width}]
            lappend corners [lindex $data($handle) $base] [lindex $data($handle) [expr {$base + $width}]]
        }
    }
    set logarithmic [expr {$name in {id is}}]
    if {$logarithmic} {
        set sign [expr {[lindex $corners 0] > 0 ? 1.0 : -1.0}]
        foreach corner $corners {
            if {$corner * $sign <= 0} {
                set logarithmic 0
                break
            }
        }
    }
    if {$logarithmic} {
        set corners [lmap corner $corners {expr {log(abs($corner))}}]
    }
    lassign $corners v000 v001 v010 v011 v100 v101 v110 v111
    set v00 [expr {$v000 + $fg * ($v001 - $v000)}]
    set v01 [expr {$v010 + $fg * ($v011 - $v010)}]
    set v10 [expr {$v100 + $fg * ($v101 - $v100)}]
    set v11 [expr {$v110 + $fg * ($v111 - $v110)}]
    set v0 [expr {$v00 + $fd * ($v01 - $v00)}]
    set v1 [expr {$v10 + $fd * ($v11 - $v10)}]
    set result [expr {$v0 + $fb * ($v1 - $v0)}]
    if {$logarithmic} {
        return [expr {$sign * exp($result)}]
    }
    return $result
}

# Widths and lengths an open table holds, as pairs.
proc ::bugram::tables::held {handle} {
    variable axes
    set result {}
    foreach w [dict get $axes($handle) w] {
        foreach l [dict get $axes($handle) l] {
            lappend result $w $l
        }
    }
    return $result
}
