# Ring VCO layout

# Draw the cell that VCO_CELL names, vco by default, from its own parameters
set root [pwd]
set top [expr {[info exists env(VCO_CELL)] ? $env(VCO_CELL) : "vco"}]
set params_file [file join layout ${top}_params.tcl]
source [file join $root $params_file]
set mag_folder [file join $root build layout $top]
set gds_file [file join $root build gds $top.gds]
file mkdir $mag_folder [file dirname $gds_file]

# Work in Magic's internal unit of 5 nm throughout
drc off
units internal
snap internal
crashbackups stop

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc paint_around {layer x y half_width half_height} {
    paint_box $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Draw a via1 with its metal, stretched along m1 and m2 as asked (v or h)
proc via1 {x y {m1 v} {m2 v}} {
    paint_around via1 $x $y 26 26
    if {$m1 eq "v"} {paint_around m1 $x $y 26 36} else {paint_around m1 $x $y 36 26}
    if {$m2 eq "v"} {paint_around m2 $x $y 28 36} else {paint_around m2 $x $y 36 28}
}

proc via2 {x y {m2 v}} {
    paint_around via2 $x $y 28 28
    if {$m2 eq "v"} {paint_around m2 $x $y 28 38} else {paint_around m2 $x $y 38 28}
    paint_around m3 $x $y 38 33
}

# Stack via1 and via2 on one spot
proc via12 {x y {m1 v}} {
    via1 $x $y $m1 v
    via2 $x $y v
}

# Draw a tap strip along a box
#
# A strip holds tap diffusion, contacts, local interconnect and metal 1. The
# box is the contact row, 0.17 um across, and the tap reaches 0.12 um past
# its ends, as the kit's substrate contact does. An inset keeps the contacts
# that far from the ends, clear of the contacts of a strip that meets it.
proc tap_strip {kind x1 y1 x2 y2 {inset 0}} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set cut [expr {$inset + 20}]
    if {$x2 - $x1 >= $y2 - $y1} {
        paint_box $diffusion [expr {$x1 - 24}] $y1 [expr {$x2 + 24}] $y2
        paint_box li [expr {$x1 - 16}] $y1 [expr {$x2 + 16}] $y2
        paint_box $contact [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
        paint_box mcon [expr {$x1 + $cut}] $y1 [expr {$x2 - $cut}] $y2
        paint_box m1 [expr {$x1 + $cut - 12}] [expr {$y1 - 6}] [expr {$x2 - $cut + 12}] [expr {$y2 + 6}]
    } else {
        paint_box $diffusion $x1 [expr {$y1 - 24}] $x2 [expr {$y2 + 24}]
        paint_box li $x1 [expr {$y1 - 16}] $x2 [expr {$y2 + 16}]
        paint_box $contact $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
        paint_box mcon $x1 [expr {$y1 + $cut}] $x2 [expr {$y2 - $cut}]
        paint_box m1 [expr {$x1 - 6}] [expr {$y1 + $cut - 12}] [expr {$x2 + 6}] [expr {$y2 - $cut + 12}]
    }
}

# Draw a rectangular ring of tap strips around a box of contact centre lines
proc tap_ring {kind x1 y1 x2 y2} {
    tap_strip $kind [expr {$x1 - 17}] [expr {$y1 - 17}] [expr {$x2 + 17}] [expr {$y1 + 17}]
    tap_strip $kind [expr {$x1 - 17}] [expr {$y2 - 17}] [expr {$x2 + 17}] [expr {$y2 + 17}]
    tap_strip $kind [expr {$x1 - 17}] [expr {$y1 + 17}] [expr {$x1 + 17}] [expr {$y2 - 17}] 40
    tap_strip $kind [expr {$x2 - 17}] [expr {$y1 + 17}] [expr {$x2 + 17}] [expr {$y2 - 17}] 40
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        paint_box m1 [expr {$a - 23}] [expr {$b - 23}] [expr {$c + 23}] [expr {$d + 23}]
    }
}

# Place a device cell with its own origin at (x, y)
proc place {device name x y} {
    lassign [dict get $device fixed] x1 y1
    box values [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell [dict get $device cell]
    identify $name
}

# List the source and drain columns of a placed device, each {x bottom top}
proc columns_at {device x y} {
    set found {}
    foreach column [dict get $device columns] {
        lassign $column cx y1 y2
        lappend found [list [expr {$x + $cx}] [expr {$y + $y1}] [expr {$y + $y2}]]
    }
    return $found
}

# List the gate contacts of a placed device on one side, each {x y left right}
proc pads_at {device side x y} {
    set found {}
    foreach pad [dict get $device $side] {
        lassign $pad cx cy x1 x2
        lappend found [list [expr {$x + $cx}] [expr {$y + $cy}] [expr {$x + $x1}] [expr {$x + $x2}]]
    }
    return $found
}

# Read device geometry from a saved cell
proc read_shapes {file} {
    set shapes [dict create]
    set layer ""
    set channel [open $file r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict set shapes fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $shapes
}

proc shapes_of {shapes layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {
            lappend found {*}[dict get $shapes $layer]
        }
    }
    return [lsort -integer -index 0 $found]
}

proc bounds_of {boxes} {
    set x1 [lindex $boxes 0 0]; set y1 [lindex $boxes 0 1]
    set x2 [lindex $boxes 0 2]; set y2 [lindex $boxes 0 3]
    foreach rectangle $boxes {
        lassign $rectangle a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generate one device cell with the kit's generator
#
# Magic's Tcl commands list no rectangles of a cell, so the cell is saved
# and its rectangles read back from the file. The result is a dict in the
# device's own coordinates. It holds the cell name, its guard ring centre
# lines (fixed), the source and drain contact columns (columns, each {x
# bottom top}), the gate contacts above and below the channel (top and
# bottom, each {x y left right}), the n-well and the bounding box.
proc make_device {model parameters} {
    global mag_folder device_cache
    set key [list $model $parameters]
    if {[info exists device_cache($key)]} {
        return $device_cache($key)
    }

    box values 0 0 0 0
    set instance "scratch[array size device_cache]"
    magic::gencell sky130::sky130_fd_pr__$model $instance {*}$parameters
    set cell [instance list celldef $instance]
    cellname filepath $cell $mag_folder
    writeall force $cell
    set shapes [read_shapes [file join $mag_folder $cell.mag]]

    set device [dict create cell $cell model $model parameters $parameters]
    set columns {}
    foreach contact [shapes_of $shapes {pdiffc ndiffc}] {
        lassign $contact x1 y1 x2 y2
        lappend columns [list [expr {($x1 + $x2) / 2}] $y1 $y2]
    }
    dict set device columns $columns
    set top {}
    set bottom {}
    foreach contact [shapes_of $shapes polycont] {
        lassign $contact x1 y1 x2 y2
        set centre [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 $x2]
        if {$y1 > 0} {lappend top $centre} else {lappend bottom $centre}
    }
    dict set device top $top
    dict set device bottom $bottom
    set everything {}
    dict for {layer boxes} $shapes {
        if {$layer ne "fixed" && $layer ne "checkpaint"} {lappend everything {*}$boxes}
    }
    dict set device bbox [bounds_of $everything]
    if {[dict exists $shapes fixed]} {
        dict set device fixed [dict get $shapes fixed]
    } else {
        dict set device fixed [dict get $device bbox]
    }
    set well [shapes_of $shapes nwell]
    dict set device well [expr {[llength $well] ? [bounds_of $well] : {}}]
    set device_cache($key) $device
    return $device
}

# Read one field of a device's row in the parameters
proc size {name key} {
    global vco_params params_file
    if {![dict exists $vco_params $name]} {
        error "vco: $params_file has no device $name"
    }
    return [dict get $vco_params $name $key]
}

# Generate a device of the parameters with a given number of fingers in one cell
#
# The finger width is the schematic W over nf, so a device folded into
# several cells keeps its finger width.
proc device_of {name fingers options} {
    set finger [expr {double([size $name w]) / [size $name nf]}]
    if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
        error "vco: $name has a finger width of $finger um, off the 5 nm grid"
    }
    set parameters [list w [format %.3f $finger] l [size $name l] nf $fingers]
    return [make_device [size $name model] [concat $parameters $options]]
}

proc width_of {box} {return [expr {[lindex $box 2] - [lindex $box 0]}]}
proc height_of {box} {return [expr {[lindex $box 3] - [lindex $box 1]}]}
proc half {value} {return [expr {$value / 2}]}

proc divisors {number} {
    set found {}
    for {set divisor 1} {$divisor <= $number} {incr divisor} {
        if {$number % $divisor == 0} {lappend found $divisor}
    }
    return $found
}

# Check the parameters against what the floorplan draws
#
# Parameters with M15 and M16 ask for the replica bias, in which M12 and
# M13 sit on vbr and the diode M16 makes vbp from the drain of M15. Without
# them, M12 is the diode of vbp.
puts "vco: parameters from $params_file"
set replica [expr {[dict exists $vco_params M15] || [dict exists $vco_params M16]}]
set pfets {M3 M4 M12 M13 MP1 MP2}
set nfets {M1 M2 M10 M11 M14 MN1 MN2}
set folded {M4 M3 M12 M13}
set channel_rows {M1 M14}
if {$replica} {
    lappend pfets M16
    lappend nfets M15
    lappend folded M16
    lappend channel_rows M15
}
set load_cap [dict exists $vco_params MC]
if {$load_cap} {lappend nfets MC}
foreach name [concat $pfets $nfets] {
    foreach key {model w l nf body stack} {size $name $key}
    puts "  $name [dict get $vco_params $name]"
}
foreach name [dict keys $vco_params] {
    if {$name ni [concat $pfets $nfets]} {error "vco: the floorplan has no place for $name"}
}
foreach name $pfets {
    if {![string match pfet* [size $name model]]} {error "vco: $name must be a pfet"}
}
foreach name $nfets {
    if {![string match nfet* [size $name model]]} {error "vco: $name must be an nfet"}
}
set one_finger {M2 M10 M11 MP1 MN1 MP2 MN2}
if {!$replica && [size M1 body] eq "conventional"} {lappend one_finger M1 M14}
foreach name $one_finger {
    if {[size $name nf] != 1} {
        error "vco: the floorplan draws $name with one finger, not [size $name nf]"
    }
}
foreach name [concat $pfets $nfets] {
    if {$name ni {M10 M11} && [size $name stack] != 1} {error "vco: the floorplan draws $name as a single device"}
}
if {$load_cap && [size MC nf] > 1 && [size MC l] < 0.26} {
    error "vco: MC needs l of 0.26 um or more to have its gate contacts on one side"
}
foreach name [concat $pfets $nfets] {
    if {[size $name body] ni {conventional dtmos}} {error "vco: $name has an unknown body [size $name body]"}
    if {$name ni $channel_rows && [size $name body] ne "conventional"} {
        error "vco: the floorplan draws $name with a conventional body, not [size $name body]"
    }
}
foreach name [lrange $channel_rows 1 end] {
    if {[size $name body] ne [size M1 body]} {
        error "vco: the floorplan draws $name with the body of M1, [size M1 body], not [size $name body]"
    }
}
set dtmos [expr {[size M1 body] eq "dtmos"}]
set vss_line [expr {!$dtmos && !$replica}]
set body_text [expr {$dtmos ? "DTMOS in a deep n-well" : "conventional"}]
if {$replica} {
    puts "  replica bias, M1, M14 and M15 $body_text"
} else {
    puts "  bias from the diode M12, M1 and M14 $body_text"
}

# Measure finger pitch and row height of the pfets
puts "vco: choosing the folding"
cellname create vco_scratch
load vco_scratch

proc row_sample {name} {
    set one [device_of $name 1 {guard 1}]
    set two [device_of $name 2 {guard 1}]
    set three [device_of $name 3 {guard 1}]
    return [dict create one [width_of [dict get $one fixed]] two [width_of [dict get $two fixed]] \
        step [expr {[width_of [dict get $three fixed]] - [width_of [dict get $two fixed]]}] \
        height [height_of [dict get $two fixed]]]
}

proc row_width {sample fingers} {
    if {$fingers == 1} {return [dict get $sample one]}
    return [expr {[dict get $sample two] + ($fingers - 2) * [dict get $sample step]}]
}

foreach name $folded {set sample($name) [row_sample $name]}

# Measure the stack elements
#
# A stack folds into pairs of rows that face each other across one shared
# gate strap. The upper row of a pair has its gate contacts below the
# channel, the lower row above it.
foreach name {M10 M11} {
    set element($name,up) [device_of $name 1 {guard 0 botc 0}]
    set element($name,down) [device_of $name 1 {guard 0 topc 0}]
    set columns [dict get $element($name,up) columns]
    set element_pitch($name) [expr {[lindex $columns 1 0] - [lindex $columns 0 0]}]
}

# Fold both stacks into rows down from the edge y_top
#
# Rows keep 0.3 um from the edge and 0.21 um, the poly spacing, from each
# other where their contact columns face. Where the rows are too wide for
# the ring sides to keep every n-diffusion within the 15 um latch-up reach
# of a p-tap, p-tap lines run between the pairs, 13 um apart at most.
# Returns a dict with the rows of each stack, each {centre count kind} in
# folding order, the tap lines and the lower edge of the last row.
proc fold_stacks {per10 per11 y_top} {
    global element element_pitch
    set width [expr {max($per10 * $element_pitch(M10), $per11 * $element_pitch(M11))}]
    set lines_needed [expr {$width / 2 + 520 > 2600}]
    set folding [dict create lines {}]
    set y $y_top
    set tap $y_top
    foreach name {M10 M11} per_row [list $per10 $per11] {
        set count [size $name stack]
        set row_count [expr {($count + $per_row - 1) / $per_row}]
        set kinds [expr {$row_count % 2 ? "up" : ""}]
        for {set pair 0} {$pair < $row_count / 2} {incr pair} {lappend kinds down up}
        set up $element($name,up)
        set down $element($name,down)
        set shared [expr {[lindex [dict get $down bottom] 0 1] - [lindex [dict get $up top] 0 1]}]
        set rows {}
        set gap 60
        foreach kind $kinds {
            set cell $element($name,$kind)
            set here [expr {min($count, $per_row)}]
            set count [expr {$count - $here}]
            if {$kind eq "up" && [lindex $rows end 2] eq "down"} {
                set centre [expr {[lindex $rows end 0] + $shared}]
            } else {
                set height [expr {[lindex [dict get $cell bbox] 3] - [lindex [dict get $up bbox] 1] + ($kind eq "down" ? $shared : 0)}]
                if {$lines_needed && $tap - ($y - $gap - $height) > 2600} {
                    set line [expr {$y - 55}]
                    dict lappend folding lines $line
                    set tap [expr {$line - 17}]
                    set y [expr {$line - 55}]
                    set gap 0
                }
                set centre [expr {$y - $gap - [lindex [dict get $cell bbox] 3]}]
            }
            lappend rows [list $centre $here $kind]
            set y [expr {$centre + [lindex [dict get $cell bbox] 1]}]
            set gap 42
        }
        dict set folding $name $rows
    }
    dict set folding bottom $y
    return $folding
}

# List the ways to fold both stacks to one width, each {M10 M11 width height}
proc stack_options {} {
    global element_pitch
    set found {}
    foreach {leader follower} {M10 M11 M11 M10} {
        for {set lead 1} {$lead <= [size $leader stack]} {incr lead} {
            set width [expr {$lead * $element_pitch($leader)}]
            set follow 1
            for {set candidate 1} {$candidate <= [size $follower stack]} {incr candidate} {
                if {$candidate * $element_pitch($follower) <= $width} {set follow $candidate}
            }
            set per($leader) $lead
            set per($follower) $follow
            set width [expr {max($per(M10) * $element_pitch(M10), $per(M11) * $element_pitch(M11))}]
            set y_bottom [dict get [fold_stacks $per(M10) $per(M11) 0] bottom]
            lappend found [list $per(M10) $per(M11) $width [expr {60 - $y_bottom}]]
        }
    }
    return [lsort -unique $found]
}

# Fold a pair of pfets that share one column of rows
#
# One device sets the fingers per row, and the other takes as many as fit in
# the same width. Rows of unequal width cannot share a guard ring line, so
# they get 0.6 um between them and the column 0.5 um more width.
proc fold_pair {upper lower} {
    global sample
    set found {}
    foreach {leader follower} [list $lower $upper $upper $lower] {
        foreach lead [divisors [size $leader nf]] {
            set limit [row_width $sample($leader) $lead]
            set follow [lindex [divisors [size $follower nf]] 0]
            foreach candidate [divisors [size $follower nf]] {
                if {[row_width $sample($follower) $candidate] <= $limit} {set follow $candidate}
            }
            set f($leader) $lead
            set f($follower) $follow
            set upper_width [row_width $sample($upper) $f($upper)]
            set lower_width [row_width $sample($lower) $f($lower)]
            set shared [expr {$upper_width == $lower_width}]
            set width [expr {max($upper_width, $lower_width) + ($shared ? 0 : 100)}]
            set height [expr {[size $upper nf] / $f($upper) * [dict get $sample($upper) height] \
                + [size $lower nf] / $f($lower) * [dict get $sample($lower) height] + ($shared ? 0 : 120)}]
            lappend found [list $f($upper) $f($lower) $width $height]
        }
    }
    return [lsort -unique $found]
}

# Plan the columns of a stage and its pitch from its devices
#
# Out takes an inner drain column of M3 and in a line beside it, and M2
# hangs from them. The rows of M1 stand centred under the stage, and M2
# ties its guard ring to VSS below its out column. An M1 on the VSS line
# hangs from sn instead and takes VSS from its own source. The pitch is
# that of the pfet rows, or of the n-channel part where that is wider.
# Stages share guard ring sides only where the pitch is the width of both
# pfet rows, and their rings stand at least 0.5 um apart otherwise.
proc stage_plan {m4 m3 m2 m1} {
    global vss_line
    set columns [lmap column [dict get $m3 columns] {lindex $column 0}]
    set x_out ""
    for {set index 1} {$index < [llength $columns]} {incr index 2} {
        if {[lindex $columns $index] <= 0} {set x_out [lindex $columns $index]}
    }
    if {$x_out eq ""} {set x_out [lindex $columns 1]}
    set x_in [expr {max(-$x_out, $x_out + 180)}]
    set x_m2 [expr {$x_out - [lindex [dict get $m2 columns] 0 0]}]
    set x_sn [expr {$x_m2 + [lindex [dict get $m2 columns] 1 0]}]
    if {$vss_line} {
        set x_m1 [expr {$x_sn - [lindex [dict get $m1 columns] 1 0]}]
        set x_vss_stub [expr {$x_m1 + [lindex [dict get $m1 columns] 0 0]}]
    } else {
        set x_m1 0
        set x_vss_stub $x_out
    }
    set ring2 [dict get $m2 fixed]
    set ring1 [dict get $m1 fixed]
    set left [expr {min($x_m2 + [lindex $ring2 0], $x_m1 + [lindex $ring1 0], $x_out, $x_vss_stub) - 40}]
    set right [expr {max($x_m2 + [lindex $ring2 2], $x_m1 + [lindex $ring1 2], $x_in, $x_sn) + 40}]
    set upper [width_of [dict get $m4 fixed]]
    set lower [width_of [dict get $m3 fixed]]
    set pfet_pitch [expr {max($upper, $lower) + ($upper == $lower ? 0 : 100)}]
    set pitch [expr {max($pfet_pitch, 2 * max(-$left, $right) + 100)}]
    if {$pitch > $pfet_pitch && $pitch < $pfet_pitch + 100} {set pitch [expr {$pfet_pitch + 100}]}
    set pitch [expr {$pitch + $pitch % 2}]
    return [dict create x_out $x_out x_in $x_in x_m2 $x_m2 x_sn $x_sn x_m1 $x_m1 x_vss_stub $x_vss_stub pitch $pitch]
}

# Choose the folding and the stack elements per row for the smallest block
#
# The estimate adds the pfet rows, the n-channel rows with the tracks and
# any deep n-well, and the stacks, or the buffer nfets and MC where they
# reach lower. The buffer and the lanes beside the stacks add their widths,
# and so do the nfets under the bias where they reach past its pfet
# columns. M14 alone hangs from the middle of the column of M13, and M15
# and M14 together from the left side of the bias.
set m1_options [expr {$vss_line ? {guard 1 topc 0 gtc 0} : {guard 1 topc 0}}]
set m2_sample [device_of M2 1 {guard 1 botc 0}]
set m2_height [height_of [dict get $m2_sample fixed]]

# List the ways to fold M1, M14 or M15 into rows, each {fingers width height}
#
# The rows stack on shared guard ring lines. A device on the VSS line has
# its one finger.
proc nfet_rows {name options} {
    set found {}
    foreach fingers [divisors [size $name nf]] {
        set ring [dict get [device_of $name $fingers $options] fixed]
        lappend found [list $fingers [width_of $ring] [expr {[size $name nf] / $fingers * [height_of $ring]}]]
    }
    return $found
}

# Drop the choices that an earlier one beats in both width and height
#
# Each choice ends with its width and its height, and the estimate never
# shrinks as either grows. The first choice of least area stays the same,
# so the search has fewer to try and picks what it picked before.
proc pruned {choices} {
    set kept {}
    foreach choice $choices {
        set beaten 0
        foreach other $kept {
            if {[lindex $other end-1] <= [lindex $choice end-1] && [lindex $other end] <= [lindex $choice end]} {
                set beaten 1
            }
        }
        if {!$beaten} {lappend kept $choice}
    }
    return $kept
}

set m1_folds [nfet_rows M1 $m1_options]

# List the nfets under the bias, M14 and any M15, each {f14 f15 width height}
set lower_folds {}
foreach m14_fold [nfet_rows M14 {guard 1 topc 0}] {
    lassign $m14_fold f14 m14_width m14_height
    if {!$replica} {
        lappend lower_folds [list $f14 0 $m14_width $m14_height]
        continue
    }
    foreach m15_fold [nfet_rows M15 $m1_options] {
        lassign $m15_fold f15 m15_width m15_height
        lappend lower_folds [list $f14 $f15 [expr {$m15_width + 94 + $m14_width}] [expr {max($m14_height, $m15_height)}]]
    }
}
set lower_folds [pruned $lower_folds]

foreach name {MN1 MN2} {set buffer_sample($name) [dict get [device_of $name 1 {guard 1 botc 0 viagb 100}] fixed]}
set buffer_width [expr {[width_of $buffer_sample(MN1)] + [width_of $buffer_sample(MN2)] + 400}]
set load_depth 0
if {$load_cap} {
    set load_ring [dict get [device_of MC [size MC nf] {guard 1 botc 0 viagt 100 viagb 100}] fixed]
    set load_depth [expr {300 + max([height_of $buffer_sample(MN1)], [height_of $buffer_sample(MN2)]) + 94 + [height_of $load_ring]}]
}
set lane_width [expr {6 * 130 + 4 * 17}]
set options [pruned [stack_options]]

# List the pfet columns of the bias, each {f12 f13 f16 width height}
#
# M12 over M13 make one column, and M16 stands in a column of its own
# before it.
set upper_folds {}
foreach pair [fold_pair M12 M13] {
    lassign $pair f12 f13 pair_width pair_height
    if {!$replica} {
        lappend upper_folds [list $f12 $f13 0 $pair_width $pair_height]
        continue
    }
    foreach f16 [divisors [size M16 nf]] {
        set m16_width [row_width $sample(M16) $f16]
        set m16_height [expr {[size M16 nf] / $f16 * [dict get $sample(M16) height]}]
        lappend upper_folds [list $f12 $f13 $f16 [expr {$m16_width + 100 + $pair_width}] [expr {max($pair_height, $m16_height)}]]
    }
}
set upper_folds [pruned $upper_folds]

set best ""
foreach stage [fold_pair M4 M3] {
    lassign $stage f4 f3 stage_width stage_height
    foreach m1_fold $m1_folds {
        lassign $m1_fold f1 m1_width m1_height
        set m1_sample [device_of M1 $f1 $m1_options]
        set stage_width [dict get [stage_plan [device_of M4 $f4 {guard 1}] [device_of M3 $f3 {guard 1}] $m2_sample $m1_sample] pitch]
        foreach lower $lower_folds {
            lassign $lower f14 f15 lower_width lower_height
            if {$dtmos} {
                set channel_height [expr {900 + max($m1_height, $lower_height) + 690}]
            } elseif {$vss_line} {
                set channel_height [expr {512 + $m2_height + $m1_height - 300}]
            } else {
                set channel_height [expr {512 + $m2_height + 100 + max($m1_height, $lower_height) + 200}]
            }
            foreach upper $upper_folds {
                lassign $upper f12 f13 f16 bias_width bias_height
                set lower_reach [expr {$replica ? $lower_width : [half $bias_width] + $lower_width}]
                set bias_width [expr {max($bias_width, $lower_reach)}]
                set row_width_total [expr {5 * $stage_width + $bias_width + $buffer_width + $lane_width}]
                foreach option $options {
                    lassign $option per10 per11 stack_width stack_height
                    set stack_width [expr {$stack_width + $lane_width}]
                    set area [expr {max($row_width_total, $stack_width) \
                        * (max($stage_height, $bias_height) + max($channel_height + $stack_height, $load_depth))}]
                    if {$best eq "" || $area < [lindex $best 0]} {
                        set best [list $area $f4 $f3 $f1 $f14 $f15 $f12 $f13 $f16 $per10 $per11]
                    }
                }
            }
        }
    }
}
lassign $best estimate f(M4) f(M3) f(M1) f(M14) f(M15) f(M12) f(M13) f(M16) per_row(M10) per_row(M11)
puts "  fingers a row: [join [lmap name [concat $folded $channel_rows] {list $name $f($name)}] ", "]"
puts "  stack elements a row: M10 $per_row(M10), M11 $per_row(M11)"
puts "  about [format %.0f [expr {$estimate / 40000.0}]] um2"

# Generate the devices
puts "vco: generating devices"
proc generate {name fingers options} {
    global device
    set device($name) [device_of $name $fingers $options]
    puts "  $name [dict get $device($name) cell], [dict get $device($name) parameters]"
}
foreach name $folded {generate $name $f($name) {guard 1}}
generate M2 1 {guard 1 botc 0}
generate M1 $f(M1) $m1_options
generate M14 $f(M14) {guard 1 topc 0}
if {$replica} {generate M15 $f(M15) $m1_options}
generate M10 1 {guard 0 botc 0}
generate M11 1 {guard 0 botc 0}
generate MP1 1 {guard 1 topc 0}
generate MP2 1 {guard 1 topc 0}
generate MN1 1 {guard 1 botc 0 viagb 100}
generate MN2 1 {guard 1 botc 0 viagb 100}
if {$load_cap} {
    generate MC [size MC nf] {guard 1 botc 0 viagt 100 viagb 100}
}
foreach name [concat $folded $channel_rows] {set rows($name) [expr {[size $name nf] / $f($name)}]}

# Fix the floorplan
#
# Coordinates are those of the top cell. Stage position 0 is centred on
# x = 0, and y = 0 is the supply rail on the top guard ring line of the
# pfets. Each pfet is folded into rows that share guard ring lines, and the
# stages abut on the guard ring sides of their pfets.
proc ring_of {name} {global device; return [dict get $device($name) fixed]}
proc column_x {name index} {global device; return [lindex [dict get $device($name) columns] $index 0]}
proc column_middle {name} {
    global device
    lassign [lindex [dict get $device($name) columns] 0] x y1 y2
    return [expr {($y1 + $y2) / 2}]
}
proc pad_offset {name side} {global device; return [lindex [dict get $device($name) $side] 0 1]}

# The generators paint their p-well layer 0.18 um past an nfet's tap ring.
# Magic writes n-well less that layer, so a tap ring keeps 0.2 um from any
# n-well, more than the 0.13 um of the rules.
set tap_clearance 40

# Stack the rows of a folded pfet down from the guard ring line y_top
proc row_centres {name count y_top} {
    set height [height_of [ring_of $name]]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centres [expr {$y_top - [lindex [ring_of $name] 3] - $index * $height}]
    }
    return $centres
}

# Stack two folded pfets in one column and return the y of the bus between them
proc column_rows {upper lower} {
    global centres rows
    set centres($upper) [row_centres $upper $rows($upper) 0]
    set line [expr {[lindex $centres($upper) end] + [lindex [ring_of $upper] 1]}]
    set gap [expr {[width_of [ring_of $upper]] == [width_of [ring_of $lower]] ? 0 : 120}]
    set centres($lower) [row_centres $lower $rows($lower) [expr {$line - $gap}]]
    return [expr {$line - $gap / 2}]
}
set y_stage_middle [column_rows M4 M3]
set y_bias_middle [column_rows M12 M13]
if {$replica} {set centres(M16) [row_centres M16 $rows(M16) 0]}
set y_stage_bottom_ring [expr {[lindex $centres(M3) end] + [lindex [ring_of M3] 1]}]
set y_in_strap [expr {[lindex $centres(M3) end] + [pad_offset M3 bottom]}]

set plan [stage_plan $device(M4) $device(M3) $device(M2) $device(M1)]
foreach key {x_out x_in x_m2 x_sn x_m1 x_vss_stub pitch} {set $key [dict get $plan $key]}
set x_dnwell_left [expr {$x_m1 + [lindex [ring_of M1] 0] - 17 - $tap_clearance - 206}]
set stage_shared [expr {$pitch == [width_of [ring_of M4]] && $pitch == [width_of [ring_of M3]]}]

# Find the left edge of the n-channel part
#
# It is the outer edge of the deep n-well ring, or the side of stage
# position 0 where the nfets sit in the substrate.
set x_channel_left [expr {-[half $pitch]}]
if {$dtmos} {set x_channel_left [expr {min($x_channel_left, $x_dnwell_left - 80)}]}

# Place the buffer inverters left of stage position 0
foreach {p n} {MP1 MN1 MP2 MN2} {
    set shift($p) [expr {[column_x $p 1] - [column_x $n 1]}]
    set reach_left($p) [expr {min([lindex [ring_of $p] 0], [lindex [ring_of $n] 0] + $shift($p))}]
    set reach_right($p) [expr {max([lindex [ring_of $p] 2], [lindex [ring_of $n] 2] + $shift($p))}]
}
set x_load_feed [expr {min(-[half $pitch] - 100, $x_channel_left - 60)}]
set x_buffer [expr {$x_load_feed - 100 - $reach_right(MP1) - 17}]
set x_buffer_second [expr {$x_buffer + $reach_left(MP1) - 100 - $reach_right(MP2)}]
set x_buffer_in [expr {$x_buffer + [column_x MP1 0]}]

# Buffer pfets sit on the lowest guard ring line of the stages. Buffer
# nfets sit on the VSS line, or lower where they would reach the ring tracks.
# The deep n-well ends before the buffer, so they may go below it.
proc buffer_y {name} {
    global y_stage_bottom_ring y_vss y_last_track y_pfet_well tap_clearance
    if {[string match MP* $name]} {return [expr {$y_stage_bottom_ring - [lindex [ring_of $name] 1]}]}
    return [expr {min($y_vss - [lindex [ring_of $name] 1], $y_last_track - 100 - [pad_offset $name top], \
        $y_pfet_well - 17 - $tap_clearance - [lindex [ring_of $name] 3])}]
}
set y_buffer_gate [expr {min([buffer_y MP1] + [pad_offset MP1 bottom], [buffer_y MP2] + [pad_offset MP2 bottom])}]

# Place the bias columns right of stage position 4
#
# Where there is a column of M16, it comes first, and the column of M12 over
# M13 after it. Each shares the guard ring side of its left neighbour where
# the rows of both columns line up exactly, and a 0.5 um gap parts them
# otherwise. The first column bridges its gate straps on vbp to the M4 gates
# of stage position 4.
set bias_columns [expr {$replica ? {M16 {M12 M13}} : {{M12 M13}}}]
set x_column_right [expr {4 * $pitch + [half $pitch]}]
set left_lined_up $stage_shared
set left_names {M4 M3}
foreach names $bias_columns {
    set first [lindex $names 0]
    set widths [lsort -integer -unique [lmap name $names {width_of [ring_of $name]}]]
    set heights [lsort -integer -unique [lmap name [concat $left_names $names] {height_of [ring_of $name]}]]
    set lined_up [expr {[llength $widths] == 1}]
    set column_pitch($first) [expr {[lindex $widths end] + ($lined_up ? 0 : 100)}]
    set column_gap($first) [expr {$left_lined_up && $lined_up && [llength $heights] == 1 ? 0 : 100}]
    set x_column($first) [expr {$x_column_right + $column_gap($first) + [half $column_pitch($first)]}]
    set x_column_right [expr {$x_column($first) + [half $column_pitch($first)]}]
    set left_lined_up $lined_up
    set left_names $names
}
set x_bias $x_column(M12)
set bias_pitch $column_pitch(M12)
set bias_first [lindex $bias_columns 0 0]
set x_bias_left [expr {$x_column($bias_first) - [half $column_pitch($bias_first)]}]

# Hang M15 beside the nfets in stage position 4, and M14 under a vbn column of M13
#
# The drain bus of M15 reaches out to the vbp column of M16 nearest its
# middle. M14 takes the vbn column of M13 nearest the middle that keeps it
# clear of M15 and that bus, or of the nfets in stage position 4 where there
# is no replica. Where none does, M14 moves right and the vbn bus of M13
# reaches out to it.
set x_neighbour [expr {4 * $pitch + $x_m1 + [lindex [ring_of M1] 2]}]
if {$vss_line} {set x_neighbour [expr {max($x_neighbour, 4 * $pitch + $x_m2 + [lindex [ring_of M2] 2])}]}
if {$replica} {
    set x_neighbour [expr {max($x_neighbour, 4 * $pitch + $x_sn + 28)}]
    set x_m15 [expr {$x_neighbour + 17 + 60 + 17 - [lindex [ring_of M15] 0]}]
    set x_m15_middle [expr {$x_m15 + ([lindex [ring_of M15] 0] + [lindex [ring_of M15] 2]) / 2}]
    set x_vbp ""
    for {set index 1} {$index < [llength [dict get $device(M16) columns]]} {incr index 2} {
        set candidate [expr {$x_column(M16) + [column_x M16 $index]}]
        if {$x_vbp eq "" || abs($candidate - $x_m15_middle) < abs($x_vbp - $x_m15_middle)} {set x_vbp $candidate}
    }
    set x_m14_least [expr {max($x_m15 + [lindex [ring_of M15] 2] + 17 + 60 + 17 - [lindex [ring_of M14] 0], \
        $x_vbp + 100 - [column_x M14 0])}]
} else {
    set x_m14_least [expr {$x_neighbour + 17 + 60 + 17 - [lindex [ring_of M14] 0]}]
}
set odd_columns {}
for {set index 1} {$index < [llength [dict get $device(M13) columns]]} {incr index 2} {
    lappend odd_columns [list [expr {abs([column_x M13 $index])}] $index]
}
set x_vbn ""
foreach pair [lsort -integer -index 0 $odd_columns] {
    set candidate [expr {$x_bias + [column_x M13 [lindex $pair 1]]}]
    if {$x_vbn eq "" && $candidate - [column_x M14 0] >= $x_m14_least} {set x_vbn $candidate}
}
if {$x_vbn eq ""} {set x_vbn [expr {$x_m14_least + [column_x M14 0]}]}
set x_m14 [expr {$x_vbn - [column_x M14 0]}]
set x_reference_riser [expr {max($x_bias + [half $bias_pitch] + 140, $x_m14 + [lindex [ring_of M14] 2] + 17 + 100)}]
set x_vdd_riser [expr {$x_reference_riser + 130}]
set x_vss_riser [expr {$x_vdd_riser + 130}]

# Route the ring on tracks of equal length
#
# The stages sit in the order 5 1 4 2 3, so that no ring node spans more
# than two stages. Every node gets a track as long as the longest one, and n5
# starts at the buffer input.
set order {5 1 4 2 3}
for {set position 0} {$position < 5} {incr position} {
    set position_of([lindex $order $position]) $position
}
set longest 0
for {set stage 1} {$stage <= 5} {incr stage} {
    set load [expr {$stage % 5 + 1}]
    set out_x($stage) [expr {$position_of($stage) * $pitch + $x_out}]
    set in_x($stage) [expr {$position_of($load) * $pitch + $x_in}]
    set low($stage) [expr {min($out_x($stage), $in_x($stage))}]
    set high($stage) [expr {max($out_x($stage), $in_x($stage))}]
    set longest [expr {max($longest, $high($stage) - $low($stage))}]
}
for {set stage 1} {$stage <= 5} {incr stage} {
    if {$stage == 5} {
        set low(5) [expr {min($low(5), $x_buffer_in)}]
        set high(5) [expr {max($high(5), $low(5) + $longest)}]
    } else {
        set extra [expr {$longest - ($high($stage) - $low($stage))}]
        set low($stage) [expr {$low($stage) - [half $extra]}]
        set high($stage) [expr {$low($stage) + $longest}]
    }
}
set track_ends {}
foreach stage [lsort -command {apply {{a b} {
    upvar #0 low low
    expr {$low($a) == $low($b) ? $a - $b : ($low($a) < $low($b) ? -1 : 1)}
}}} {1 2 3 4 5}] {
    set placed ""
    for {set track 0} {$track < [llength $track_ends]} {incr track} {
        if {$placed eq "" && [lindex $track_ends $track] + 200 <= $low($stage)} {set placed $track}
    }
    if {$placed eq ""} {
        set placed [llength $track_ends]
        lappend track_ends $high($stage)
    } else {
        lset track_ends $placed $high($stage)
    }
    set track_of($stage) $placed
}

# Find a free track for the buffer's middle node
set mid_low [expr {$x_buffer_second + [column_x MP2 0] - 140}]
set mid_high [expr {$x_buffer + [column_x MP1 1] + 140}]
set mid_track ""
for {set track 0} {$track <= [llength $track_ends]} {incr track} {
    set free [expr {$track != $track_of(5)}]
    for {set stage 1} {$stage <= 5} {incr stage} {
        if {$track_of($stage) == $track && $low($stage) < $mid_high && $high($stage) > $mid_low} {set free 0}
    }
    if {$free && $mid_track eq ""} {set mid_track $track}
}
set track_count [expr {max([llength $track_ends], $mid_track + 1)}]
set track_pitch 128
set y_first_track [expr {min($y_in_strap, $y_buffer_gate) - 132}]
proc track_y {track} {
    global y_first_track track_pitch
    return [expr {$y_first_track - $track * $track_pitch}]
}
set y_last_track [track_y [expr {$track_count - 1}]]
for {set stage 1} {$stage <= 5} {incr stage} {
    puts "vco: n$stage on track $track_of($stage), [expr {$low($stage) / 200.0}] to [expr {$high($stage) / 200.0}] um"
}

# Put the conventional nfets under the pfet wells
#
# A deep n-well keeps 4.5 um from the pfet wells, so with DTMOS devices the
# row of M2 also sits low enough to leave that room above the deep n-well.
set well_bottoms {}
foreach name $folded {
    lappend well_bottoms [expr {[lindex $centres($name) end] + [lindex [dict get $device($name) well] 1]}]
}
foreach name {MP1 MP2} {lappend well_bottoms [expr {[buffer_y $name] + [lindex [dict get $device($name) well] 1]}]}
set y_pfet_well [tcl::mathfunc::min {*}$well_bottoms]
set y_m2 [expr {min($y_last_track - 100 - [pad_offset M2 top], $y_pfet_well - 17 - $tap_clearance - [lindex [ring_of M2] 3])}]
set m2_clearance [expr {80 + $tap_clearance + 17 - [lindex [ring_of M2] 1]}]
if {$dtmos} {set y_m2 [expr {min($y_m2, $y_pfet_well - 900 + $m2_clearance)}]}
set y_vss [expr {$y_m2 + [lindex [ring_of M2] 1]}]
foreach {name y} [list M2 $y_m2 MN1 [buffer_y MN1] MN2 [buffer_y MN2]] {
    if {$y + [lindex [ring_of $name] 3] + 17 + $tap_clearance > $y_pfet_well} {error "vco: $name reaches the pfet well"}
    if {$y + [pad_offset $name top] > $y_last_track - 100} {error "vco: $name reaches the ring tracks"}
}

# Hang the rows of M1, M14 and any M15
#
# DTMOS rows hang from the top of the isolated p-well on shared guard ring
# lines. Conventional ones hang 0.5 um below the VSS line, which leaves
# room for their drain buses, or from the VSS line itself where they sit on
# it.
#
# The vbn track runs along the lowest gate strap, or lower where narrow
# fingers bring the metal 3 source lines of M1 or M15 within 0.3 um of it.
# Under an M1 on the VSS line it keeps 0.55 um below the source contacts.
if {$dtmos} {
    set y_dnwell_top [expr {$y_m2 - $m2_clearance}]
    set y_island_top [expr {$y_dnwell_top - 206}]
    set y_rows_top [expr {$y_island_top - 17 - $tap_clearance}]
} elseif {$vss_line} {
    set y_rows_top $y_vss
} else {
    set y_rows_top [expr {$y_vss - 100}]
}
foreach name $channel_rows {
    set centres($name) [row_centres $name $rows($name) $y_rows_top]
}
set y_m1 [lindex $centres(M1) end]
set y_m14 [lindex $centres(M14) end]
set y_m1_gate [expr {$y_m1 + [pad_offset M1 bottom]}]
if {$vss_line} {
    set y_vbn [expr {min($y_m1_gate, $y_m1 + [column_middle M1] - 110)}]
} else {
    set lowest {}
    foreach name $channel_rows {
        set y [lindex $centres($name) end]
        lappend lowest [expr {$y + [pad_offset $name bottom]}]
        if {$name ne "M14"} {lappend lowest [expr {$y + [column_middle $name] - 127}]}
    }
    set y_vbn [tcl::mathfunc::min {*}$lowest]
}
set lowest [list [expr {$y_vbn - 40}]]
foreach name $channel_rows {lappend lowest [expr {[lindex $centres($name) end] + [lindex [ring_of $name] 1]}]}
set y_channel_bottom [expr {[tcl::mathfunc::min {*}$lowest] - 17}]
if {$dtmos} {
    set y_dnwell_bottom [expr {$y_channel_bottom - $tap_clearance - 206}]
    set x_dnwell_right [expr {$x_m14 + [lindex [ring_of M14] 2] + 17 + $tap_clearance + 206}]
    set y_channel_bottom [expr {$y_dnwell_bottom - 80}]
}

# Align the stack rows on the reference riser
set x_last_contact [expr {$x_reference_riser - 130}]
foreach name {M10 M11} {
    set x_first_element($name) [expr {$x_last_contact - [column_x $name 1] - ($per_row($name) - 1) * $element_pitch($name)}]
    set x_first_contact($name) [expr {$x_first_element($name) + [column_x $name 0]}]
}
set x_vctrl_link [expr {$x_first_contact(M11) - 130}]
set x_stack_left [expr {min($x_vctrl_link, $x_first_contact(M10)) - 130}]
set x_stack_right [expr {$x_vss_riser + 130}]

# Place the gate load MC under the buffer
#
# It takes n5 from a drop beside stage position 0. It stays clear of the deep
# n-well ring and of the stacks, and its gate strap reaches over its guard
# ring side to the drop if it has to move.
if {$load_cap} {
    set y_mc [expr {min($y_vss, [buffer_y MN1] + [lindex [ring_of MN1] 1], [buffer_y MN2] + [lindex [ring_of MN2] 1]) - 94 - [lindex [ring_of MC] 3]}]
    set mc_pads [dict get $device(MC) top]
    set x_mc [expr {$x_load_feed - ([lindex $mc_pads 0 2] + [lindex $mc_pads end 3]) / 2}]
    set x_mc_limit [expr {min($x_channel_left - $tap_clearance, $x_stack_left - 17 - 24 - 60) - 17 - [lindex [ring_of MC] 2]}]
    set x_mc [expr {min($x_mc, $x_mc_limit)}]

    # Tie its guard ring up to VSS, on a VSS line of the buffer where one passes
    set lanes [list [expr {$x_buffer + $shift(MP1) + [column_x MN1 0]}] \
        [expr {$x_buffer_second + $shift(MP2) + [column_x MN2 0]}]]
    set x_mc_tie ""
    foreach candidate [concat $lanes [list [expr {$x_mc + [lindex [ring_of MC] 0] + 100}] \
            [expr {$x_mc + [lindex [ring_of MC] 2] - 100}]]] {
        set inside [expr {$candidate >= $x_mc + [lindex [ring_of MC] 0] + 40 && $candidate <= $x_mc + [lindex [ring_of MC] 2] - 40}]
        set clear [expr {abs($candidate - $x_load_feed) >= 100}]
        foreach lane $lanes {
            if {$candidate != $lane && abs($candidate - $lane) < 100} {set clear 0}
        }
        if {$x_mc_tie eq "" && $inside && $clear} {set x_mc_tie $candidate}
    }
    if {$x_mc_tie eq ""} {error "vco: no room to tie MC to VSS"}
}

# Stack the rows under the n-channel part
#
# Where the stacks reach further left than the drop to MC, they also start
# low enough for the gate strap of MC to pass over their guard ring.
set y_stack_top [expr {$y_channel_bottom - ($dtmos ? $tap_clearance : 60) - 17}]
if {$load_cap && $x_stack_left - 23 - 28 < $x_load_feed + 36} {
    set y_mc_gate [expr {$y_mc + [pad_offset MC top]}]
    set y_stack_top [expr {min($y_stack_top, $y_mc_gate - 26 - 28 - 23)}]
}
set folding [fold_stacks $per_row(M10) $per_row(M11) [expr {$y_stack_top - 17}]]
foreach name {M10 M11} {set stack_rows($name) [dict get $folding $name]}
set y_stack_bottom [expr {[dict get $folding bottom] - 60 - 17}]

puts "vco: stage pitch [expr {$pitch / 200.0}] um, $track_count ring tracks"

# Place a folded device, one row cell at each centre
proc place_rows {name x centres} {
    global device
    set index 0
    foreach centre $centres {
        place $device($name) "${name}_$index" $x $centre
        incr index
    }
}

# List the columns of one parity (0 even, 1 odd) in a row of a device at x
proc parity_x {name x parity} {
    global device
    set found {}
    set index 0
    foreach column [dict get $device($name) columns] {
        if {$index % 2 == $parity} {lappend found [expr {$x + [lindex $column 0]}]}
        incr index
    }
    return $found
}

# Join one parity of columns through every row with lines from y1 to y2
#
# The lines are metal 2, or metal 3 on stacked vias where the layer is m3.
proc column_lines {name x centres parity y1 y2 {layer m2}} {
    set lines [parity_x $name $x $parity]
    foreach line $lines {
        if {$layer eq "m3"} {
            paint_box m3 [expr {$line - 30}] $y1 [expr {$line + 30}] $y2
        } else {
            paint_box m2 [expr {$line - 28}] $y1 [expr {$line + 28}] $y2
        }
        foreach centre $centres {
            if {$layer eq "m3"} {
                via12 $line [expr {$centre + [column_middle $name]}]
            } else {
                via1 $line [expr {$centre + [column_middle $name]}]
            }
        }
    }
    return $lines
}

# Draw the metal 1 gate straps over the gate contacts of every row
#
# A strap runs from left to right, and further to cover its contacts. A
# right end of "" stops the strap at its last contact. Returns the strap rows.
proc gate_straps {name x centres left right} {
    global device
    set straps {}
    foreach centre $centres {
        foreach side {top bottom} {
            set pads [pads_at $device($name) $side $x $centre]
            if {![llength $pads]} {continue}
            set y [lindex $pads 0 1]
            set x1 [expr {min($left, [lindex $pads 0 2] - 12)}]
            set x2 [expr {[lindex $pads end 3] + 12}]
            if {$right ne ""} {set x2 [expr {max($x2, $right)}]}
            paint_box m1 $x1 [expr {$y - 23}] $x2 [expr {$y + 23}]
            lappend straps $y
        }
    }
    return $straps
}

# Join gate straps with a metal 1 link at x
proc link {x straps} {
    set y1 [tcl::mathfunc::min {*}$straps]
    set y2 [tcl::mathfunc::max {*}$straps]
    paint_box m1 [expr {$x - 23}] [expr {$y1 - 23}] [expr {$x + 23}] [expr {$y2 + 23}]
}

# Tie the guard ring line under the supply rail to it at every given x
proc rail_ties {lines y} {
    foreach line $lines {
        paint_around mcon $line $y 17 17
        paint_around m1 $line $y 36 29
        via1 $line $y h h
    }
}

# Tie a DTMOS body to its gate with local interconnect
#
# The strip runs from the lower gate contact of the first finger of a row
# at (x, y) down to its guard ring.
proc body_tie {name x y} {
    global device
    lassign [lindex [dict get $device($name) bottom] 0] x_pad y_pad
    set x_pad [expr {$x + $x_pad}]
    paint_box li [expr {$x_pad - 17}] [expr {$y + [lindex [ring_of $name] 1]}] [expr {$x_pad + 17}] [expr {$y + $y_pad}]
}

# Tie a conventional guard ring up to the VSS line
#
# A strip of local interconnect rises from a top corner of the rows, the
# right one unless a metal 2 line in the list passes within 0.5 um of it.
# Returns the x of the strip.
proc vss_tie {name x avoid} {
    global centres y_vss
    set y_top [expr {[lindex $centres($name) 0] + [lindex [ring_of $name] 3]}]
    foreach side {2 0} {
        set x_tie [expr {$x + [lindex [ring_of $name] $side]}]
        set clear 1
        foreach line $avoid {
            if {abs($line - $x_tie) < 100} {set clear 0}
        }
        if {$clear} {
            paint_box li [expr {$x_tie - 17}] [expr {$y_top - 17}] [expr {$x_tie + 17}] [expr {$y_vss + 17}]
            return $x_tie
        }
    }
    error "vco: no room to tie the guard ring of $name to VSS"
}

# Hang the rows of M1 or M15 from the top line and wire them
#
# The rows collect their drains on a metal 2 bus along the upper guard ring
# line, which reaches out to x_reach. Their sources rise in metal 3 over
# that bus to the VSS track. Their gates strap to a link on the left guard
# ring side, which the vbn track reaches at its lower end, and a DTMOS body
# follows the gate. Returns the y of the drain bus.
proc hang_rows {name x x_reach} {
    global centres y_vss y_vbn dtmos
    place_rows $name $x $centres($name)
    set y_contact [expr {[lindex $centres($name) end] + [column_middle $name]}]
    set y_top [expr {[lindex $centres($name) 0] + [lindex [ring_of $name] 3]}]
    set drain_lines [column_lines $name $x $centres($name) 1 $y_contact $y_top]
    paint_box m2 [expr {min([lindex $drain_lines 0], $x_reach) - 28}] [expr {$y_top - 28}] \
        [expr {max([lindex $drain_lines end], $x_reach) + 28}] [expr {$y_top + 28}]
    column_lines $name $x $centres($name) 0 $y_contact $y_vss m3
    set x_link [expr {$x + [lindex [ring_of $name] 0]}]
    link $x_link [concat [gate_straps $name $x $centres($name) $x_link ""] $y_vbn]
    if {$dtmos} {
        foreach centre $centres($name) {body_tie $name $x $centre}
    }
    via12 $x_link $y_vbn h
    return $y_top
}

# Give a cell the outline that placing it goes by
proc finish_cell {cell outline} {
    property FIXED_BBOX $outline
    puts "vco: drew $cell, [expr {[width_of $outline] / 200.0}] by [expr {[height_of $outline] / 200.0}] um"
}

# Place one of the block's cells, shifted by (dx, dy)
proc place_cell {cell name dx dy} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1
    box values [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x1}] [expr {$dy + $y1}]
    getcell $cell
    identify $name
}

# Draw the stage
cellname create ${top}_stage
load ${top}_stage

# Place the devices
place_rows M4 0 $centres(M4)
place_rows M3 0 $centres(M3)
place $device(M2) M2 $x_m2 $y_m2

# Join M4 to the supply rail and to M3 at the middle bus sp
set vdd_lines [column_lines M4 0 $centres(M4) 0 [lindex $centres(M4) end] 0]
rail_ties $vdd_lines 0
set sp_upper [column_lines M4 0 $centres(M4) 1 $y_stage_middle [lindex $centres(M4) 0]]
set sp_lower [column_lines M3 0 $centres(M3) 0 [lindex $centres(M3) end] $y_stage_middle]
set sp_all [lsort -integer [concat $sp_upper $sp_lower]]
paint_box m2 [expr {[lindex $sp_all 0] - 28}] [expr {$y_stage_middle - 28}] \
    [expr {[lindex $sp_all end] + 28}] [expr {$y_stage_middle + 28}]

# Collect the drains of M3 on the out bus
#
# The out lines run in metal 3, a layer above the sp lines beside them,
# which takes about 15 % off the wiring of each ring node.
set y_out_bus [expr {[lindex $centres(M3) end] + [column_middle M3]}]
set out_lines [column_lines M3 0 $centres(M3) 1 $y_out_bus [lindex $centres(M3) 0] m3]
set x_out_left [expr {min([lindex $out_lines 0] - 38, $x_out - 80)}]
paint_box m3 $x_out_left [expr {$y_out_bus - 34}] [expr {max([lindex $out_lines end] + 38, $x_out_left + 160)}] [expr {$y_out_bus + 34}]

# Strap vbp along the row and in at the left side
link [half $pitch] [gate_straps M4 0 $centres(M4) -[half $pitch] [half $pitch]]
link -[half $pitch] [gate_straps M3 0 $centres(M3) -[half $pitch] [expr {$x_in + 36}]]

# Take out and in down to M2
set y_m2_drain [expr {$y_m2 + [column_middle M2]}]
set y_m2_gate [expr {$y_m2 + [pad_offset M2 top]}]
paint_box m2 [expr {$x_out - 28}] $y_m2_drain [expr {$x_out + 28}] $y_out_bus
via1 $x_out $y_m2_drain
paint_box m2 [expr {$x_in - 28}] $y_m2_gate [expr {$x_in + 28}] $y_in_strap
via1 $x_in $y_in_strap h v
via1 $x_in $y_m2_gate h v
paint_box m1 $x_m2 [expr {$y_m2_gate - 23}] $x_in [expr {$y_m2_gate + 23}]

# Hang M1 and take sn down to its drain
#
# An M1 on the VSS line takes sn straight down to its drain, its source
# down to VSS and its gate up from the vbn track.
if {$vss_line} {
    place $device(M1) M1 $x_m1 $y_m1
    set y_m1_contact [expr {$y_m1 + [column_middle M1]}]
    paint_box m2 [expr {$x_sn - 28}] $y_m1_contact [expr {$x_sn + 28}] $y_m2_drain
    via1 $x_sn $y_m1_contact
    paint_box m2 [expr {$x_vss_stub - 28}] $y_m1_contact [expr {$x_vss_stub + 28}] $y_vss
    via1 $x_vss_stub $y_m1_contact
    paint_box m1 [expr {$x_m1 - 23}] [expr {$y_vbn - 23}] [expr {$x_m1 + 23}] $y_m1_gate
    via12 $x_m1 $y_vbn h
} else {
    set y_m1_top [hang_rows M1 $x_m1 $x_sn]
    paint_box m2 [expr {$x_sn - 28}] $y_m1_top [expr {$x_sn + 28}] $y_m2_drain
}
via1 $x_sn $y_m2_drain

# Tie the guard ring of M2 to VSS, and a conventional one of M1 below it
set x_tie_left [expr {min($x_m2, $x_vss_stub)}]
set x_tie_right [expr {max($x_m2, $x_vss_stub)}]
if {!$dtmos && !$vss_line} {
    set x_tie [vss_tie M1 $x_m1 {}]
    set x_tie_left [expr {min($x_tie_left, $x_tie)}]
    set x_tie_right [expr {max($x_tie_right, $x_tie)}]
}
paint_box li [expr {$x_tie_left - 17}] [expr {$y_vss - 17}] [expr {$x_tie_right + 17}] [expr {$y_vss + 17}]
paint_around mcon $x_vss_stub $y_vss 17 17
via12 $x_vss_stub $y_vss

finish_cell ${top}_stage [list -[half $pitch] $y_channel_bottom [half $pitch] 0]

# Draw the buffer
cellname create ${top}_buffer
load ${top}_buffer

proc inverter {p n x gate_track} {
    global device y_vss shift
    set x_n [expr {$x + $shift($p)}]
    set y_p [buffer_y $p]
    set y_n [buffer_y $n]
    place $device($p) $p $x $y_p
    place $device($n) $n $x_n $y_n
    set p_contact [expr {$y_p + [column_middle $p]}]
    set n_contact [expr {$y_n + [column_middle $n]}]

    # Join the gates and take the input from its track
    set p_gate [expr {$y_p + [pad_offset $p bottom]}]
    set n_gate [expr {$y_n + [pad_offset $n top]}]
    paint_box m1 [expr {$x - 23}] $n_gate [expr {$x + 23}] $p_gate
    paint_box m1 [expr {min($x, $x_n) - 23}] [expr {$n_gate - 23}] [expr {max($x, $x_n) + 23}] [expr {$n_gate + 23}]
    set x_input [expr {$x + [column_x $p 0]}]
    set y_input [track_y $gate_track]
    via12 $x_input $y_input h
    paint_box m1 $x_input [expr {$y_input - 23}] $x [expr {$y_input + 23}]

    # Take the source of the pfet up to VDD and tie its guard ring there
    set y_ring [expr {$y_p + [lindex [ring_of $p] 3]}]
    paint_box m2 [expr {$x_input - 28}] $p_contact [expr {$x_input + 28}] 0
    via1 $x_input $p_contact
    rail_ties [list $x_input] $y_ring

    # Take the source of the nfet down to its guard ring and to the VSS track
    set x_source [expr {$x_n + [column_x $n 0]}]
    set y_n_ring [expr {$y_n + [lindex [ring_of $n] 1]}]
    paint_box m2 [expr {$x_source - 28}] $y_n_ring [expr {$x_source + 28}] [expr {max($n_contact, $y_vss)}]
    via1 $x_source $n_contact
    via1 $x_source $y_n_ring
    via2 $x_source $y_vss

    # Join the drains
    set x_drain [expr {$x + [column_x $p 1]}]
    paint_box m2 [expr {$x_drain - 28}] $n_contact [expr {$x_drain + 28}] $p_contact
    via1 $x_drain $p_contact
    via1 $x_drain $n_contact
    return [list $x_input $x_drain]
}

lassign [inverter MP1 MN1 $x_buffer $track_of(5)] x_buffer_input x_mid
lassign [inverter MP2 MN2 $x_buffer_second $mid_track] x_second_input x_buffer_out
set y_mid [track_y $mid_track]
via2 $x_mid $y_mid
paint_box m3 [expr {$x_second_input - 38}] [expr {$y_mid - 34}] [expr {$x_mid + 38}] [expr {$y_mid + 34}]
set x_buffer_left [expr {$x_buffer_second + $reach_left(MP2) - 17}]
set y_buffer_bottom [expr {min([buffer_y MN1] + [lindex [ring_of MN1] 1] - 17, \
    [buffer_y MN2] + [lindex [ring_of MN2] 1] - 17)}]

# Hang the gate load MC on the buffer input
if {$load_cap} {
    place $device(MC) MC $x_mc $y_mc
    set y_mc_gate [expr {$y_mc + [pad_offset MC top]}]
    gate_straps MC $x_mc [list $y_mc] $x_load_feed $x_load_feed
    via2 $x_load_feed [track_y $track_of(5)]
    paint_box m2 [expr {$x_load_feed - 28}] $y_mc_gate [expr {$x_load_feed + 28}] [track_y $track_of(5)]
    via1 $x_load_feed $y_mc_gate h v

    # Tie its source, drain and guard ring to VSS
    set y_mc_bottom [expr {$y_mc + [lindex [ring_of MC] 1]}]
    foreach column [columns_at $device(MC) $x_mc $y_mc] {
        lassign $column x y1 y2
        set y [expr {($y1 + $y2) / 2}]
        paint_box m2 [expr {$x - 28}] $y_mc_bottom [expr {$x + 28}] $y
        via1 $x $y
        via1 $x $y_mc_bottom h v
    }
    set y_mc_top [expr {$y_mc + [lindex [ring_of MC] 3]}]
    paint_box m2 [expr {$x_mc_tie - 28}] $y_mc_top [expr {$x_mc_tie + 28}] $y_vss
    via1 $x_mc_tie $y_mc_top h v
    via2 $x_mc_tie $y_vss
    set x_buffer_left [expr {min($x_buffer_left, $x_mc + [lindex [ring_of MC] 0] - 17)}]
    set y_buffer_bottom [expr {$y_mc_bottom - 17}]
}
finish_cell ${top}_buffer [list $x_buffer_left $y_buffer_bottom [expr {$x_buffer + $reach_right(MP1) + 17}] 0]

# Draw the bias
cellname create ${top}_bias
load ${top}_bias

# Place the pfets
if {$replica} {place_rows M16 $x_column(M16) $centres(M16)}
place_rows M12 $x_bias $centres(M12)
place_rows M13 $x_bias $centres(M13)

# Bridge the gate straps of the first column to the M4 gates of stage position 4
set y_bridge [expr {[lindex $centres(M4) 0] + [pad_offset M4 top]}]
paint_box m1 [expr {$x_bias_left - $column_gap($bias_first) - 23}] [expr {$y_bridge - 23}] \
    $x_bias_left [expr {$y_bridge + 23}]

# Draw the diode M16 on vbp and hang M15 from it
#
# The sources of M16 join the rail, and its gates and drains meet on its
# lowest gate strap. The drain bus of M15 rises to that strap.
if {$replica} {
    set x_m16 $x_column(M16)
    set vdd_lines [column_lines M16 $x_m16 $centres(M16) 0 [lindex $centres(M16) end] 0]
    rail_ties $vdd_lines 0
    link $x_bias_left [gate_straps M16 $x_m16 $centres(M16) $x_bias_left ""]
    set y_vbp_strap [expr {[lindex $centres(M16) end] + [pad_offset M16 bottom]}]
    set vbp_lines [column_lines M16 $x_m16 $centres(M16) 1 [expr {$y_vbp_strap - 36}] [lindex $centres(M16) 0]]
    foreach line $vbp_lines {via1 $line $y_vbp_strap h v}
    set y_m15_top [hang_rows M15 $x_m15 $x_vbp]
    paint_box m2 [expr {$x_vbp - 28}] $y_m15_top [expr {$x_vbp + 28}] $y_vbp_strap
}

# Join the sources of M12 and M13 to the rail through the middle bus
set vdd_upper [column_lines M12 $x_bias $centres(M12) 0 $y_bias_middle 0]
rail_ties $vdd_upper 0
set vdd_lower [column_lines M13 $x_bias $centres(M13) 0 [lindex $centres(M13) end] $y_bias_middle]
set vdd_all [lsort -integer [concat $vdd_upper $vdd_lower]]
paint_box m2 [expr {[lindex $vdd_all 0] - 28}] [expr {$y_bias_middle - 28}] \
    [expr {[lindex $vdd_all end] + 28}] [expr {$y_bias_middle + 28}]

# Strap the gates of M12 and M13, and tie the drains of M12 to them
#
# They meet on vbp, or on vbr with the replica, and the reference riser
# takes that net down to the stacks.
set left [expr {$x_bias - [half $bias_pitch]}]
set upper_straps [gate_straps M12 $x_bias $centres(M12) $left [expr {$x_bias + [half $bias_pitch]}]]
set lower_straps [gate_straps M13 $x_bias $centres(M13) $left ""]
link $left [concat $upper_straps $lower_straps]
set y_diode_strap [expr {[lindex $centres(M12) end] + [pad_offset M12 bottom]}]
set diode_lines [column_lines M12 $x_bias $centres(M12) 1 [expr {$y_diode_strap - 36}] [lindex $centres(M12) 0]]
foreach line $diode_lines {via1 $line $y_diode_strap h v}
paint_box m1 $x_bias [expr {$y_diode_strap - 23}] [expr {$x_reference_riser + 36}] [expr {$y_diode_strap + 23}]
via1 $x_reference_riser $y_diode_strap h v

# Collect the drains of M13 on vbn and take it down to M14
set y_vbn_bus [expr {[lindex $centres(M13) end] + [lindex [ring_of M13] 1]}]
set vbn_lines [column_lines M13 $x_bias $centres(M13) 1 $y_vbn_bus [lindex $centres(M13) 0]]
paint_box m2 [expr {[lindex $vbn_lines 0] - 28}] [expr {$y_vbn_bus - 28}] \
    [expr {max([lindex $vbn_lines end], $x_vbn) + 28}] [expr {$y_vbn_bus + 28}]
set y_m14_contact [expr {$y_m14 + [column_middle M14]}]
paint_box m2 [expr {$x_vbn - 28}] [expr {min($y_vbn, $y_m14_contact) - 38}] [expr {$x_vbn + 28}] $y_vbn_bus
via2 $x_vbn $y_vbn

# Tie the gate of M14 to its drain, and its source to VSS
#
# The rows join their drains on a bus along the upper guard ring line and
# tie every gate strap to the vbn line, and a DTMOS body follows the gate.
# Their sources rise in metal 3 to the VSS track. An M14 on the VSS line
# has its guard ring tied where its source reaches VSS.
if {$vss_line} {
    place $device(M14) M14 $x_m14 $y_m14
    via1 $x_vbn $y_m14_contact
    set y_m14_gate [expr {$y_m14 + [pad_offset M14 bottom]}]
    set y_m14_drain_bottom [expr {$y_m14 + [lindex [dict get $device(M14) columns] 0 1]}]
    paint_box m1 [expr {$x_vbn - 23}] [expr {$y_m14_gate - 23}] [expr {$x_m14 + 23}] [expr {$y_m14_gate + 23}]
    paint_box m1 [expr {$x_vbn - 23}] [expr {$y_m14_gate - 23}] [expr {$x_vbn + 23}] $y_m14_drain_bottom
    set x_m14_source [expr {$x_m14 + [column_x M14 1]}]
    paint_box m2 [expr {$x_m14_source - 28}] $y_m14_contact [expr {$x_m14_source + 28}] $y_vss
    via1 $x_m14_source $y_m14_contact
    paint_around mcon $x_m14_source $y_vss 17 17
    via12 $x_m14_source $y_vss
} else {
    place_rows M14 $x_m14 $centres(M14)
    set y_m14_top [expr {[lindex $centres(M14) 0] + [lindex [ring_of M14] 3]}]
    set drain_lines [column_lines M14 $x_m14 $centres(M14) 0 $y_m14_contact $y_m14_top]
    paint_box m2 [expr {[lindex $drain_lines 0] - 28}] [expr {$y_m14_top - 28}] \
        [expr {[lindex $drain_lines end] + 28}] [expr {$y_m14_top + 28}]
    foreach y [gate_straps M14 $x_m14 $centres(M14) $x_vbn ""] {via1 $x_vbn $y h v}
    if {$dtmos} {
        foreach centre $centres(M14) {body_tie M14 $x_m14 $centre}
    }
    column_lines M14 $x_m14 $centres(M14) 1 $y_m14_contact $y_vss m3
}

# Tie conventional guard rings of M15 and M14 below the VSS line to it
if {!$dtmos && !$vss_line} {
    set risers [list $x_vbp $x_vbn $x_reference_riser $x_vdd_riser]
    foreach {name x} [list M15 $x_m15 M14 $x_m14] {
        set x_tie [vss_tie $name $x $risers]
        paint_around mcon $x_tie $y_vss 17 17
        via12 $x_tie $y_vss
    }
}

# Find the contact line of a stack row
proc row_contact {name row} {
    global element
    lassign $row centre count kind
    lassign [lindex [dict get $element($name,$kind) columns] 0] x y1 y2
    return [expr {$centre + ($y1 + $y2) / 2}]
}

# Draw the stacks as serpentines from the reference riser to VSS
proc stack {name gate_side} {
    global element stack_rows per_row element_pitch x_first_element x_first_contact x_last_contact
    global x_reference_riser x_vdd_riser x_vctrl_link x_stack_left x_stack_right
    set pitch $element_pitch($name)
    set x0 $x_first_element($name)
    set row_index 0
    set previous ""
    set straps {}
    set element_index 0
    foreach row $stack_rows($name) {
        lassign $row centre count kind
        set cell $element($name,$kind)
        set y_contact [row_contact $name $row]
        set slots {}
        for {set slot 0} {$slot < $count} {incr slot} {lappend slots $slot}
        if {$row_index % 2 == 0} {
            set slots [lmap slot $slots {expr {$per_row($name) - 1 - $slot}}]
            set first $x_last_contact
            set last [expr {$x0 + [lindex $slots end] * $pitch + [column_x $name 0]}]
        } else {
            set first $x_first_contact($name)
            set last [expr {$x0 + [lindex $slots end] * $pitch + [column_x $name 1]}]
        }
        foreach slot $slots {
            place $cell "${name}_$element_index" [expr {$x0 + $slot * $pitch}] $centre
            incr element_index
        }

        # Start at the reference riser, or join the end of the row above
        if {$previous eq ""} {
            paint_box m1 $first [expr {$y_contact - 23}] [expr {$x_reference_riser + 36}] [expr {$y_contact + 23}]
            via1 $x_reference_riser $y_contact h v
        } else {
            lassign $previous x_previous y_previous
            paint_box m2 [expr {$first - 28}] $y_contact [expr {$first + 28}] $y_previous
            via1 $first $y_previous
            via1 $first $y_contact
        }
        set previous [list $last $y_contact]

        # Strap the gates, once for the two rows of a pair
        set pad [lindex [dict get $cell [expr {$kind eq "up" ? "top" : "bottom"}]] 0]
        set y_gate [expr {$centre + [lindex $pad 1]}]
        set x1 [expr {$x0 + [tcl::mathfunc::min {*}$slots] * $pitch + [lindex $pad 2] - 12}]
        set x2 [expr {$x0 + [tcl::mathfunc::max {*}$slots] * $pitch + [lindex $pad 3] + 12}]
        if {$gate_side eq "right"} {
            paint_box m1 $x1 [expr {$y_gate - 23}] [expr {$x_vdd_riser + 36}] [expr {$y_gate + 23}]
            if {$y_gate ni $straps} {via1 $x_vdd_riser $y_gate h v}
        } else {
            paint_box m1 [expr {$x_vctrl_link - 23}] [expr {$y_gate - 23}] $x2 [expr {$y_gate + 23}]
        }
        if {$y_gate ni $straps} {lappend straps $y_gate}
        incr row_index
    }

    # End on the guard ring, at VSS, away from the start of the last row
    lassign $previous x_end y_end
    if {($row_index - 1) % 2 == 1} {
        paint_box m1 $x_end [expr {$y_end - 23}] $x_stack_right [expr {$y_end + 23}]
    } else {
        via1 $x_end $y_end h h
        paint_box m2 $x_stack_left [expr {$y_end - 28}] $x_end [expr {$y_end + 28}]
        via1 $x_stack_left $y_end h h
    }
    return $straps
}
set m10_straps [stack M10 right]
set m11_straps [stack M11 left]
link $x_vctrl_link $m11_straps
tap_ring p $x_stack_left $y_stack_bottom $x_stack_right $y_stack_top

# Run the p-tap lines across the stacks
#
# They carry no metal, so that the VCTRL link and the risers pass over them.
foreach line [dict get $folding lines] {
    paint_box psd [expr {$x_stack_left - 17}] [expr {$line - 17}] [expr {$x_stack_right + 17}] [expr {$line + 17}]
    paint_box li [expr {$x_stack_left - 17}] [expr {$line - 17}] [expr {$x_stack_right + 17}] [expr {$line + 17}]
    paint_box psc [expr {$x_stack_left + 77}] [expr {$line - 17}] [expr {$x_stack_right - 77}] [expr {$line + 17}]
}

# Run the risers down to the stacks
#
# They carry the diode net of M12 to the stacks, VDD to the gates of M10
# and VSS to the tap ring.
set y_reference_end [row_contact M11 [lindex $stack_rows(M11) 0]]
paint_box m2 [expr {$x_reference_riser - 28}] [expr {$y_reference_end - 36}] [expr {$x_reference_riser + 28}] $y_diode_strap
set y_vdd_end [lindex $m10_straps end]
paint_box m2 [expr {$x_vdd_riser - 28}] [expr {$y_vdd_end - 36}] [expr {$x_vdd_riser + 28}] 0
paint_box m2 [expr {$x_vss_riser - 28}] $y_stack_top [expr {$x_vss_riser + 28}] $y_vss
via1 $x_vss_riser $y_stack_top h v

finish_cell ${top}_bias [list [expr {min($x_stack_left, $x_bias_left) - 17}] [expr {$y_stack_bottom - 17}] \
    [expr {$x_stack_right + 17}] 0]

# Draw the top cell
cellname create $top
load $top
place_cell ${top}_buffer xbuffer 0 0
for {set stage 1} {$stage <= 5} {incr stage} {
    place_cell ${top}_stage xstage$stage [expr {$position_of($stage) * $pitch}] 0
}
place_cell ${top}_bias xbias 0 0

# Draw one n-well over all pfets
set x_well_left [expr {min($x_buffer_second + [lindex [dict get $device(MP2) well] 0], \
    -[half $pitch] + [lindex [dict get $device(M4) well] 0] - [lindex [ring_of M4] 0])}]
set x_well_right [expr {$x_bias + [half $bias_pitch] + [lindex [dict get $device(M12) well] 2] - [lindex [ring_of M12] 2]}]
set y_well_top [expr {[lindex $centres(M4) 0] + [lindex [dict get $device(M4) well] 3]}]
paint_box nwell $x_well_left $y_pfet_well $x_well_right $y_well_top

# Draw the deep n-well with its n-well ring and n-taps
#
# The n-well ring and its taps are tied to the VDD riser.
if {$dtmos} {
    paint_box dnwell $x_dnwell_left $y_dnwell_bottom $x_dnwell_right $y_dnwell_top
    paint_box nwell [expr {$x_dnwell_left - 80}] [expr {$y_dnwell_top - 206}] [expr {$x_dnwell_right + 80}] [expr {$y_dnwell_top + 80}]
    paint_box nwell [expr {$x_dnwell_left - 80}] [expr {$y_dnwell_bottom - 80}] [expr {$x_dnwell_right + 80}] [expr {$y_dnwell_bottom + 206}]
    paint_box nwell [expr {$x_dnwell_left - 80}] [expr {$y_dnwell_bottom - 80}] [expr {$x_dnwell_left + 206}] [expr {$y_dnwell_top + 80}]
    paint_box nwell [expr {$x_dnwell_right - 206}] [expr {$y_dnwell_bottom - 80}] [expr {$x_dnwell_right + 80}] [expr {$y_dnwell_top + 80}]
    set y_ring_tap [expr {$y_dnwell_bottom + 63}]
    tap_ring n [expr {$x_dnwell_left + 63}] $y_ring_tap [expr {$x_dnwell_right - 63}] [expr {$y_dnwell_top - 63}]
    paint_box m1 [expr {$x_dnwell_right - 63}] [expr {$y_ring_tap - 26}] [expr {$x_vdd_riser + 36}] [expr {$y_ring_tap + 26}]
    via1 $x_vdd_riser $y_ring_tap h v
}

# Run the supply rail, the VSS track and the vbn track
set x_rail_left [expr {$x_second_input - 28}]
paint_box m2 $x_rail_left -48 [expr {$x_vdd_riser + 28}] 48
set x_vss_left [expr {$x_buffer_second + $shift(MP2) + [column_x MN2 0] - 38}]
if {$load_cap} {set x_vss_left [expr {min($x_vss_left, $x_mc_tie - 38)}]}
paint_box m3 $x_vss_left [expr {$y_vss - 34}] [expr {$x_vss_riser + 38}] [expr {$y_vss + 34}]
via2 $x_vss_riser $y_vss
set x_vbn_left [expr {$vss_line ? $x_m1 : $x_m1 + [lindex [ring_of M1] 0]}]
paint_box m3 [expr {$x_vbn_left - 38}] [expr {$y_vbn - 34}] [expr {$x_vbn + 38}] [expr {$y_vbn + 34}]

# Run the ring tracks
for {set stage 1} {$stage <= 5} {incr stage} {
    set y [track_y $track_of($stage)]
    paint_box m3 [expr {$low($stage) - 38}] [expr {$y - 34}] [expr {$high($stage) + 38}] [expr {$y + 34}]
    via2 $out_x($stage) $y
    via2 $in_x($stage) $y
}

# Label the ports
proc port_label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}
port_label VDD m2 $x_rail_left -48 [expr {$x_rail_left + 96}] 48
port_label VSS m3 $x_vss_left [expr {$y_vss - 34}] [expr {$x_vss_left + 96}] [expr {$y_vss + 34}]
set y_vctrl [lindex $m11_straps 0]
port_label VCTRL m1 [expr {$x_vctrl_link - 23}] [expr {$y_vctrl - 23}] [expr {$x_vctrl_link + 23}] [expr {$y_vctrl + 23}]
set y_out [expr {([buffer_y MP2] + [buffer_y MN2]) / 2}]
port_label OUT m2 [expr {$x_buffer_out - 28}] [expr {$y_out - 48}] [expr {$x_buffer_out + 28}] [expr {$y_out + 48}]

# Write the layout
cellname delete vco_scratch
select top cell
set outline [box values]
puts "vco: block [expr {[width_of $outline] / 200.0}] by [expr {[height_of $outline] / 200.0}] um, box [lmap value $outline {expr {$value / 200.0}}] um"
foreach cell [list $top ${top}_stage ${top}_buffer ${top}_bias] {
    cellname filepath $cell $mag_folder
}
writeall force $top ${top}_stage ${top}_buffer ${top}_bias
gds datestamp 0
gds write $gds_file

# Give every structure one fixed date
#
# Magic stamps the library and each structure with the time of writing as
# their second date. Copying the first date over it makes runs repeatable.
proc fix_dates {file} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}SuSu length type
        if {$length == 0} {break}
        if {$type == 0x0102 || $type == 0x0502} {
            set first [string range $data [expr {$offset + 4}] [expr {$offset + 15}]]
            set data [string replace $data [expr {$offset + 16}] [expr {$offset + 27}] $first]
        }
        incr offset $length
    }
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
}
fix_dates $gds_file
puts "vco: wrote $gds_file"
quit -noprompt
