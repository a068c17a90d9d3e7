namespace eval kilda::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable plots [file join $root doc datasheet plots.gp]
    variable columns {Row Limit Worst Unit Where Least Greatest Status}
    # table.md prints five significant digits
    variable printed_tolerance 1e-4
    # curves: data set, file of each run, the row whose points it covers,
    # corners (typical: the tt corner only), columns, x scale
    variable curves {
        loop     loop.dat     loop_gain  typical 3 log
        psrr     psrr.dat     psrr_10k   typical 2 log
        loadstep loadstep.dat undershoot every   2 linear
    }
    # the figures that doc/datasheet/plots.gp draws, with their captions
    variable figures {
        loop_gain  "Loop gain at tt, for each load and C_out"
        loop_phase "Loop phase at tt, for each load and C_out"
        psrr       "Rejection of vin ripple at vout at tt, for each load and C_out"
        loadstep   "vout at each corner and C_out while the load steps from the lightest to the heaviest load and back"
    }
    variable pins {
        vin    supply "supply, {vin}; source of the pass device"
        vss    ground "return and substrate"
        vout   output "regulated output, {vout}, with C_out from vout to vss"
        vsense input  "top of the feedback divider; tie to vout at the load"
        vref   input  "reference for the error amplifier, {vref}, into a MOS gate; drive it from a low-impedance source, because vin couples into the vref net inside the block"
        ibias  input  "bias current, {ibias} drawn out of the pin to vss; the pin is a PMOS diode from vin, and the sink must add no capacitance to vss beyond its own output device"
    }
}

# NUMBERS
proc kilda::datasheet::figure {value} {
    return [regsub {e\+?(-?)0*(\d)} [format %.5g $value] {e\1\2}]
}

proc kilda::datasheet::si {text unit} {
    if {![regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number prefix] || ![string is double -strict $number]} {
        error "'$text' is not a number with an SI prefix"
    }
    if {$number == 0} { return "0 $unit" }
    return "[format %g $number] $prefix$unit"
}

proc kilda::datasheet::has_limit {row} {
    return [expr {[dict exists $row min] || [dict exists $row max]}]
}

# Distance inside the row's limits, negative when missed. A row without a
# limit is taken as less-is-better, which holds for every such row of the
# LDO (an excursion, a time, a current, an area).
proc kilda::datasheet::score {row value} {
    if {![has_limit $row]} { return [expr {-$value}] }
    return [kilda::crossings::margin $row $value]
}

proc kilda::datasheet::limit_text {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[figure [dict get $row min]] to [figure [dict get $row max]]"
    }
    if {[dict exists $row min]} { return "min [figure [dict get $row min]]" }
    if {[dict exists $row max]} { return "max [figure [dict get $row max]]" }
    return "none"
}

# SIGNOFF'S TABLE
# spec/table.md: a dict of rows keyed by the Row cell (the row's about text,
# or its name), each a dict of the columns, and the date signoff wrote, if any
proc kilda::datasheet::table {path} {
    variable columns
    set text [kilda::compare::read_text $path "signoff table"]
    set header "| [join $columns { | }] |"
    set rows [dict create]
    set date ""
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$state eq "separator"} {
            if {![regexp {^\|(-+\|)+$} $line] || [llength [split [string trim $line |] |]] != [llength $columns]} {
                error "$path: line $number is not the separator under the header"
            }
            set state rows
            continue
        }
        if {$state eq "rows" && [string index $line 0] ne "|"} { set state after }
        if {$state ne "rows"} {
            if {$state eq "before" && $line eq $header} { set state separator }
            if {$date eq ""} { regexp {\d{4}-\d{2}-\d{2}(?:[ T]\d{2}:\d{2}(?::\d{2})?)?(?: ?UTC|Z)?} $line date }
            continue
        }
        if {[string index $line end] ne "|"} { error "$path: garbled line $number '$line'" }
        set cells [lmap cell [split [string range $line 1 end-1] |] { string trim $cell }]
        if {[llength $cells] != [llength $columns]} {
            error "$path: line $number has [llength $cells] cells, not [llength $columns]"
        }
        set entry [dict create]
        foreach column $columns cell $cells { dict set entry $column $cell }
        foreach column {Least Greatest} {
            if {![kilda::compare::finite [dict get $entry $column]]} {
                error "$path: line $number has $column '[dict get $entry $column]', not a number"
            }
        }
        set name [dict get $entry Row]
        if {[dict exists $rows $name]} { error "$path: row '$name' is there twice" }
        dict set rows $name $entry
    }
    if {$state eq "before"} { error "$path has no table with the header $header" }
    if {![dict size $rows]} { error "$path holds no rows" }
    return [dict create rows $rows date $date]
}

# VALUES
# "ss_hot cout=4.7u iload=1m" -> ss_hot, 1 mA, 4.7 uF; a sample keeps its
# number, and a place that is not a point ("the bounding box of ldo") stays
proc kilda::datasheet::where_text {where} {
    set words [regexp -all -inline {\S+} $where]
    if {![regexp {^(\S+)?((\s+\w+=\S+)|(\s+sample\s+\d+))*\s*$} $where]} { return $where }
    set corners {}
    set loads {}
    set others {}
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$word eq "sample"} {
            lappend others "sample [lindex $words [incr i]]"
        } elseif {[regexp {^iload=(.+)$} $word -> value]} {
            lappend loads [expr {[kilda::compare::si $value] == 0 ? "no load" : [si $value A]}]
        } elseif {[regexp {^cout=(.+)$} $word -> value]} {
            lappend others [si $value F]
        } elseif {$i == 0 && ![string match *=* $word]} {
            lappend corners $word
        } else {
            lappend others $word
        }
    }
    return [join [concat $corners $loads $others] ", "]
}

# the run folder of a point, as signoff names it
proc kilda::datasheet::folder {where} {
    return [string map {" " _ = _} $where]
}

proc kilda::datasheet::corner {where} {
    return [lindex [regexp -all -inline {\S+} $where] 0]
}

# Worst and best over every entry of the row, and the typical figure, the
# worst at the tt corner. Equal scores keep the first entry.
proc kilda::datasheet::pick {row entries} {
    if {![llength $entries]} { error "row [dict get $row name] has no figure" }
    set worst ""
    set best ""
    set typical ""
    foreach entry $entries {
        set value [dict get $entry value]
        set score [score $row $value]
        if {$worst eq "" || $score < [lindex $worst 2]} { set worst [list $value [dict get $entry where] $score] }
        if {$best eq "" || $score > [lindex $best 2]} { set best [list $value [dict get $entry where] $score] }
        if {[corner [dict get $entry where]] eq "tt" && ($typical eq "" || $score < [lindex $typical 2])} {
            set typical [list $value [dict get $entry where] $score]
        }
    }
    set result [dict create count [llength $entries]]
    foreach name {worst typical best} {
        set chosen [set $name]
        dict set result $name [expr {$chosen eq "" ? "" : [dict create value [lindex $chosen 0] where [lindex $chosen 1]]}]
    }
    return $result
}

# every row of the specification with its pick; the table's Least and
# Greatest must agree with values.csv
proc kilda::datasheet::figures {spec values table path} {
    variable printed_tolerance
    set grouped [dict create]
    set names [lmap row [dict get $spec spec] { dict get $row name }]
    set corners [lmap corner [dict get $spec corner] { dict get $corner name }]
    foreach entry $values {
        set name [dict get $entry row]
        if {$name ni $names} { error "values.csv has row $name, which the specification lacks" }
        dict lappend grouped $name $entry
    }
    set result {}
    set shown {}
    foreach row [dict get $spec spec] {
        set name [dict get $row name]
        set entries [expr {[dict exists $grouped $name] ? [dict get $grouped $name] : {}}]
        if {![llength $entries]} { error "row $name has no figure in values.csv" }
        set picked [pick $row $entries]
        # a figure of the layout (the area) is the same at every corner, and
        # its place names no corner
        if {[dict get $picked typical] eq ""
            && ![llength [lmap entry $entries { expr {[corner [dict get $entry where]] in $corners ? 1 : [continue]} }]]} {
            dict set picked typical [dict get $picked worst]
        }
        set label [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        if {![dict exists $table rows $label]} { error "$path has no line for row $name ('$label')" }
        lappend shown $label
        set line [dict get $table rows $label]
        set numbers [lmap entry $entries { dict get $entry value }]
        foreach column {Least Greatest} value [list [tcl::mathfunc::min {*}$numbers] [tcl::mathfunc::max {*}$numbers]] {
            set printed [dict get $line $column]
            if {abs($printed - $value) > $printed_tolerance * max(abs($value), 1e-30)} {
                error "$path gives $column $printed for row $name, values.csv [figure $value]: not the same run"
            }
        }
        dict set picked row $row
        dict set picked netlists [lsort -unique [lmap entry $entries { dict get $entry netlist }]]
        lappend result $picked
    }
    foreach label [dict keys [dict get $table rows]] {
        if {$label ni $shown} { error "$path has row '$label', which the specification lacks" }
    }
    return $result
}

# PARAMETERS OF THE BENCHES
proc kilda::datasheet::params {path} {
    set params [dict create]
    foreach line [split [kilda::compare::read_text $path "parameter file"] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { dict set params $name $value }
    }
    foreach name {vref_dc ibias_dc cout_esr cout_esl} {
        if {![dict exists $params $name] || ![kilda::compare::finite [dict get $params $name]]} {
            error "$path has no number for $name"
        }
    }
    return $params
}

# CURVES
# one data file as wrdata writes it: a header line, then rows of numbers
proc kilda::datasheet::curve {path count} {
    if {![file exists $path]} { error "no curve data $path" }
    set points {}
    set number 0
    set header 0
    foreach line [split [kilda::compare::read_text $path "curve data"] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {[llength $fields] != $count} {
            error "$path: line $number has [llength $fields] columns, not $count"
        }
        if {!$header} {
            set header 1
            continue
        }
        foreach field $fields {
            if {![kilda::compare::finite $field]} { error "$path: line $number has '$field', not a number" }
        }
        lappend points $fields
    }
    if {[llength $points] < 2} { error "$path holds [llength $points] points" }
    return $points
}

# Points that a straight line through their neighbours already draws are
# dropped: a point stays unless every dropped point since the last kept one
# lies within a thousandth of the curve's span of the line between them, in
# each column and with x on the plot's own scale.
proc kilda::datasheet::simplify {points logarithmic} {
    if {[llength $points] <= 2} { return $points }
    set columns [llength [lindex $points 0]]
    set scaled [lmap point $points {
        lreplace $point 0 0 [expr {$logarithmic ? log10(max([lindex $point 0], 1e-300)) : [lindex $point 0]}]
    }]
    set tolerances {}
    for {set column 1} {$column < $columns} {incr column} {
        set values [lmap point $scaled { lindex $point $column }]
        lappend tolerances [expr {max(1e-12, 1e-3 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]))}]
    }
    set kept [list [lindex $points 0]]
    set anchor 0
    set count [llength $points]
    for {set candidate 2} {$candidate < $count} {incr candidate} {
        set start [lindex $scaled $anchor]
        set end [lindex $scaled $candidate]
        set width [expr {[lindex $end 0] - [lindex $start 0]}]
        set straight 1
        for {set inside [expr {$anchor + 1}]} {$straight && $inside < $candidate} {incr inside} {
            set point [lindex $scaled $inside]
            set fraction [expr {$width == 0 ? 0.0 : double([lindex $point 0] - [lindex $start 0]) / $width}]
            for {set column 1} {$column < $columns} {incr column} {
                set line [expr {[lindex $start $column] + $fraction * ([lindex $end $column] - [lindex $start $column])}]
                if {abs([lindex $point $column] - $line) > [lindex $tolerances [expr {$column - 1}]]} {
                    set straight 0
                    break
                }
            }
        }
        if {!$straight} {
            set anchor [expr {$candidate - 1}]
            lappend kept [lindex $points $anchor]
        }
    }
    lappend kept [lindex $points end]
    return $kept
}

# the curves of one plot: {title colour dash points}, one for each point of
# the row at the chosen corners, coloured by corner or load, dashed by C_out
proc kilda::datasheet::curves {spec_dir spec values name} {
    variable curves
    foreach {data file row corners count scale} $curves {
        if {$data eq $name} { break }
    }
    if {$data ne $name} { error "no data set $name" }
    set bench [lindex [split [dict get [kilda::spec::row $spec $row] figure] .] 0]
    set wanted [expr {$corners eq "typical" ? {tt} : [lmap corner [dict get $spec corner] { dict get $corner name }]}]
    set wheres {}
    foreach entry $values {
        if {[dict get $entry row] ne $row || [corner [dict get $entry where]] ni $wanted} { continue }
        lappend wheres [dict get $entry where]
    }
    if {![llength $wheres]} { error "row $row has no point at [join $wanted {, }] to plot" }
    set by_corner [expr {[llength $wanted] > 1}]
    set colours {}
    set dashes {}
    set result {}
    foreach where $wheres {
        set words [regexp -all -inline {\S+} $where]
        set colour_key [expr {$by_corner ? [lindex $words 0] : [lsearch -inline -regexp $words {^iload=}]}]
        set dash_key [lsearch -inline -regexp $words {^cout=}]
        if {$colour_key ni $colours} { lappend colours $colour_key }
        if {$dash_key ni $dashes} { lappend dashes $dash_key }
        set title [where_text [expr {$by_corner ? $where : [lrange $words 1 end]}]]
        set points [simplify [curve [file join $spec_dir $bench [folder $where] $file] $count] [expr {$scale eq "log"}]]
        lappend result [list $title [expr {[lsearch $colours $colour_key] + 1}] [expr {[lsearch $dashes $dash_key] + 1}] $points]
    }
    return $result
}

proc kilda::datasheet::quote {text} {
    return '[string map {' ''} $text]'
}

# gnuplot's input: the curves as datablocks, their styles as arrays, then
# the committed script
proc kilda::datasheet::gnuplot_input {plotted outputs run} {
    variable plots
    set lines [list "run = [quote $run]"]
    dict for {figure path} $outputs { lappend lines "${figure}_svg = [quote $path]" }
    dict for {data curves} $plotted {
        set count [llength $curves]
        lappend lines "array ${data}_titles\[$count\] = \[[join [lmap curve $curves { string cat \" [string map {\" '} [lindex $curve 0]] \" }] {, }]\]"
        lappend lines "array ${data}_colours\[$count\] = \[[join [lmap curve $curves { lindex $curve 1 }] {, }]\]"
        lappend lines "array ${data}_dashes\[$count\] = \[[join [lmap curve $curves { lindex $curve 2 }] {, }]\]"
        lappend lines "\$$data << EOD"
        set blocks {}
        foreach curve $curves {
            lappend blocks [join [lmap point [lindex $curve 3] { join $point " " }] \n]
        }
        lappend lines [join $blocks \n\n\n] EOD
    }
    lappend lines "load [quote $plots]"
    return [join $lines \n]\n
}

proc kilda::datasheet::draw {plotted folder run} {
    variable plots
    variable figures
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (Debian's gnuplot-nox)" }
    if {![file readable $plots]} { error "no gnuplot script $plots" }
    file mkdir $folder
    set outputs [dict create]
    foreach {figure caption} $figures { dict set outputs $figure [file join $folder $figure.svg.[pid].tmp] }
    set input [gnuplot_input $plotted $outputs $run]
    set status [catch {exec gnuplot << $input 2>@1} output]
    if {$status || [string trim $output] ne ""} {
        foreach path [dict values $outputs] { file delete $path }
        error "gnuplot failed on $plots: [string trim $output]"
    }
    set texts [dict create]
    dict for {figure path} $outputs {
        if {[file exists $path]} {
            dict set texts $figure [kilda::compare::read_text $path "plot"]
            file delete $path
        }
    }

    # gnuplot wraps every element in a group of its own and leaves many of
    # them empty, and gives coordinates to 0.01 px; dropping the empty groups
    # and the second decimal makes the files about a third smaller
    set written {}
    foreach {figure caption} $figures {
        if {![dict exists $texts $figure]} { error "gnuplot wrote no $figure.svg" }
        set text [dict get $texts $figure]
        if {![string match "*</svg>*" $text]} { error "gnuplot left $figure.svg without its end" }
        regsub -all {<g [^>]*>\s*</g>\s*} $text {} text
        regsub -all {(\d\.\d)\d(?!\d)} $text {\1} text
        # the comment takes the place of the XML declaration, which must
        # otherwise come first and is optional in UTF-8
        if {![regsub {^<\?xml [^>]*\?>\s*} $text "<!-- generated by bin/kilda datasheet (make datasheet) with doc/datasheet/plots.gp, do not edit -->\n" text]} {
            error "gnuplot's $figure.svg does not begin with an XML declaration"
        }
        kilda::sizer::write_file [file join $folder $figure.svg] $text
        lappend written [file join $folder $figure.svg]
    }
    return $written
}

# MARKDOWN
proc kilda::datasheet::conditions {spec} {
    set lines [list "| corner | process | vin | temperature | resistors | capacitors |" "|---|---|---|---|---|---|"]
    foreach corner [dict get $spec corner] {
        set passives [lmap key {res cap} { expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"} }]
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V | [dict get $corner temp] C | [join $passives { | }] |"
    }
    return $lines
}

proc kilda::datasheet::at_values {spec key unit} {
    set texts {}
    foreach row [dict get $spec spec] {
        if {[dict exists $row at $key]} { lappend texts {*}[dict get $row at $key] }
    }
    set texts [lsort -unique $texts]
    set texts [lsort -command {apply {{a b} { expr {[kilda::spec::number $a] < [kilda::spec::number $b] ? -1 : [kilda::spec::number $a] > [kilda::spec::number $b]} }}} $texts]
    return [lmap text $texts { si $text $unit }]
}

proc kilda::datasheet::series {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc kilda::datasheet::netlist_text {netlists} {
    set words [lmap netlist $netlists {
        switch -- $netlist { schematic { string cat "the schematic" } layout - extracted - rc { string cat "the extracted block" } default { string cat "netlist $netlist" } }
    }]
    return [series [lsort -unique $words]]
}

proc kilda::datasheet::row_line {picked} {
    set row [dict get $picked row]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set name [dict get $row name]
    set parameter [expr {[dict exists $row about] ? "[dict get $row about] (`$name`)" : "`$name`"}]
    set cells [list $parameter [limit_text $row]]
    foreach kind {worst typical best} {
        set chosen [dict get $picked $kind]
        if {$chosen eq ""} {
            lappend cells "-"
        } else {
            lappend cells [figure [dict get $chosen value]]
        }
    }
    set worst [dict get $picked worst]
    lappend cells $unit [where_text [dict get $worst where]] [dict get $picked count]
    if {![has_limit $row]} {
        lappend cells "no limit"
    } else {
        lappend cells [expr {[score $row [dict get $worst value]] >= 0 ? "met" : "missed"}]
    }
    return "| [join $cells { | }] |"
}

proc kilda::datasheet::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line eq ""} {
            set line $word
        } elseif {[string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [list {*}$lines ""]
}

proc kilda::datasheet::stretch {picked} {
    set row [dict get $picked row]
    return [expr {[dict exists $row stretch] && [dict get $row stretch]}]
}

proc kilda::datasheet::markdown {spec picks table params run sources folder} {
    variable pins
    variable figures
    set corners [dict get $spec corner]
    set supplies [lsort -real [lmap corner $corners { dict get $corner vdd }]]
    set temperatures [lsort -real [lmap corner $corners { dict get $corner temp }]]
    set vout [expr {([kilda::spec::limit $spec vout min] + [kilda::spec::limit $spec vout max]) / 2.0}]
    set loads [lmap text [at_values $spec iload A] { expr {[string match "0 *" $text] ? [continue] : $text} }]
    set capacitors [at_values $spec cout F]
    set netlists [lsort -unique [concat {*}[lmap picked $picks { dict get $picked netlists }]]]
    set fill [dict create vin "[lindex $supplies 0] V to [lindex $supplies end] V" vout "[format %g $vout] V" \
        vref "[format %g [dict get $params vref_dc]] V" ibias "[format %g [expr {[dict get $params ibias_dc] * 1e6}]] uA"]
    set date [dict get $table date]

    # HEAD
    set lines [list "<!-- generated by bin/kilda datasheet (make datasheet) from [join $sources {, }], do not edit -->" ""]
    lappend lines "# KILDA LDO" ""
    lappend lines {*}[wrap "Every figure below is from $run[expr {$date eq "" ? "" : ", as signoff wrote it on $date"}],\
        on [netlist_text $netlists]."]
    lappend lines {*}[wrap "The KILDA LDO is a PMOS low-dropout regulator on IHP SG13G2, with thick-oxide (3.3 V)\
        MOS devices only. It holds vout at [dict get $fill vout] from a vin of [dict get $fill vin], for loads from\
        [lindex $loads 0] to [lindex $loads end] and from [lindex $temperatures 0] C to [lindex $temperatures end] C,\
        with [series $capacitors] on vout. A PMOS-input folded-cascode amplifier compares the divided output with\
        vref and drives the gate of the pass device (sg13_hv_pmos) through a PMOS source follower. An adaptive\
        bias raises the follower's pull-up current with the load, and a lag-lead network (R_z in series with C_C)\
        on the amplifier output compensates the loop. The reference and the bias current come from outside the\
        block."]

    # PINS
    lappend lines "## Pins" "" "| pin | direction | function |" "|---|---|---|"
    foreach {pin direction text} $pins {
        set text [regsub -all {\{(\w+)\}} $text {[dict get $fill \1]}]
        lappend lines "| $pin | $direction | [subst -nobackslashes -novariables $text] |"
    }
    lappend lines ""

    # CONDITIONS
    lappend lines "## Conditions" ""
    lappend lines {*}[wrap "Each row must hold at every corner below and at every load and C_out that it lists.\
        A corner sets the MOS process, vin and temperature, and the kit's corners of the rppd resistors and the\
        MIM capacitors."]
    lappend lines {*}[conditions $spec] ""
    lappend lines {*}[wrap "The benches feed vref and ibias from ideal sources and draw the DC load through a\
        resistor. The rows list loads of [series [at_values $spec iload A]], and C_out of [series $capacitors] with\
        an ESR of [format %g [dict get $params cout_esr]] Ohm and an ESL of\
        [format %g [expr {[dict get $params cout_esl] * 1e9}]] nH. In the load-step bench the load rises from\
        1 mA to 50 mA between 5 us and 6 us and falls back between 35 us and 36 us, so the overshoot row's load\
        has been at 50 mA for only 29 us when it falls."]

    # ROWS
    set header [list "| parameter | limit | worst | typical | best | unit | worst at | points | verdict |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set sampled [llength [lmap picked $picks { expr {[dict exists [dict get $picked row] samples] ? 1 : [continue]} }]]
    lappend lines "## Electrical characteristics" ""
    lappend lines {*}[wrap "Worst and best are the figures with the least and the most margin to the row's\
        limits over every corner and point, and typical is the worst figure at tt. A row without a limit is\
        read as less-is-better.[expr {$sampled ? " The points of a mismatch row are its samples." : ""}]"]
    lappend lines {*}$header
    foreach picked $picks {
        if {![stretch $picked]} { lappend lines [row_line $picked] }
    }
    lappend lines "" "### Stretch rows" "" "These rows are goals and gate nothing." "" {*}$header
    foreach picked $picks {
        if {[stretch $picked]} { lappend lines [row_line $picked] }
    }
    lappend lines ""

    # CURVES
    lappend lines "## Curves" ""
    foreach {figure caption} $figures {
        lappend lines "!\[$caption\]($folder/$figure.svg)" "" "$caption." ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# WRITE
# Everything is read and checked before gnuplot runs, and the markdown is
# written last, so a failed run leaves no new datasheet.
proc kilda::datasheet::write {spec_dir limits params_path run output} {
    variable curves
    set table_path [file join $spec_dir table.md]
    set values_path [file join $spec_dir values.csv]
    set spec [kilda::spec::load $limits]
    set table [table $table_path]
    set values [kilda::compare::values $values_path]
    set params [params $params_path]
    set picks [figures $spec $values $table $table_path]
    set plotted [dict create]
    foreach {data file row corners count scale} $curves {
        dict set plotted $data [curves $spec_dir $spec $values $data]
    }
    set folder [file rootname $output]
    set written [draw $plotted $folder $run]
    set sources [list $spec_dir $limits $params_path]
    kilda::sizer::write_file $output [markdown $spec $picks $table $params $run $sources [file tail $folder]]
    return [list $output {*}$written]
}
