# Statistics of the mismatch rows over the samples of one signoff sim run.
namespace eval kilda::mc {}

# MISMATCH ROWS
proc kilda::mc::rows {spec} {
    set rows {}
    foreach row [dict get $spec spec] {
        if {[dict exists $row samples]} { lappend rows $row }
    }
    if {![llength $rows]} { error "the specification has no row with samples" }
    return $rows
}

# Every point a row asks for, in the run folder form (tt_cout_1u_iload_50m):
# its corners, or tt, with the at keys in name order as signoff writes them.
proc kilda::mc::points {row} {
    set corners [expr {[dict exists $row corners] ? [dict get $row corners] : {tt}}]
    set labels [list {}]
    if {[dict exists $row at]} {
        foreach key [lsort [dict keys [dict get $row at]]] {
            set next {}
            foreach label $labels {
                foreach value [dict get $row at $key] { lappend next [concat $label [list ${key}_$value]] }
            }
            set labels $next
        }
    }
    set points {}
    foreach corner $corners {
        foreach label $labels { lappend points [join [concat [list $corner] $label] _] }
    }
    return $points
}

# "tt iload=1m sample 70001" as {tt_iload_1m 70001}
proc kilda::mc::where {text} {
    if {![regexp {^(\S+(?: \S+=\S+)*) sample (\d+)$} $text -> point sample]} {
        error "'$text' is not a point with its sample"
    }
    return [list [string map {" " _ = _} $point] $sample]
}

proc kilda::mc::key {row point sample} { return "mc:$row:$point:$sample" }

proc kilda::mc::listed {pending_text} {
    set listed {}
    foreach line [split $pending_text \n] {
        if {[regexp {^(mc:\S+)\s} "$line " -> key]} { lappend listed $key }
    }
    return $listed
}

# count, least, greatest, mean and the sample standard deviation (n - 1)
proc kilda::mc::statistics {numbers} {
    set count [llength $numbers]
    if {$count < 2} { error "$count value gives no sigma" }
    set least [lindex $numbers 0]
    set greatest $least
    set sum 0.0
    foreach value $numbers {
        if {$value < $least} { set least $value }
        if {$value > $greatest} { set greatest $value }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $numbers { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [dict create count $count least $least greatest $greatest mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# RUN FOLDERS
# signoff writes no line of a row into values.csv once any of its runs gave
# no value, so such a row is read sample by sample from its run folders.
proc kilda::mc::from_runs {spec_dir row} {
    lassign [split [dict get $row figure] .] bench quantity
    set asked [points $row]
    set samples {}
    foreach run [lsort -dictionary [glob -nocomplain -type d [file join $spec_dir $bench *_sample_*]]] {
        if {![regexp {^(.+)_sample_(\d+)$} [file tail $run] -> point sample]} { error "unread run folder [file tail $run]" }
        if {$point ni $asked} { continue }
        lassign [kilda::regulation::printed [file join $run run.log] $quantity] value reason
        lappend samples [list $point $sample $value $reason]
    }
    return $samples
}

# JUDGE
# VALUES is the list of kilda::compare::values. Returns a dict: figures
# {dicts of row point unit count least greatest mean sigma empty}, miss,
# open and stale {lines}.
proc kilda::mc::judge {values spec pending_text spec_dir} {
    set listed [listed $pending_text]
    set result [dict create figures {} miss {} open {} stale {}]
    foreach row [rows $spec] {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set samples {}
        foreach entry $values {
            if {[dict get $entry row] ne $name} { continue }
            lassign [where [dict get $entry where]] point sample
            lappend samples [list $point $sample [dict get $entry value] ""]
        }
        if {![llength $samples]} { set samples [from_runs $spec_dir $row] }
        if {![llength $samples]} { error "no samples of row $name" }

        set groups [dict create]
        foreach sample $samples { dict lappend groups [lindex $sample 0] $sample }
        foreach point [points $row] {
            if {![dict exists $groups $point]} { error "row $name has no samples at $point" }
        }
        foreach point [dict keys $groups] {
            if {$point ni [points $row]} { error "row $name has samples at $point, which it does not ask for" }
        }

        dict for {point group} $groups {
            set numbers {}
            foreach sample $group {
                lassign $sample - tag value reason
                set key [key $name $point $tag]
                if {$value ne ""} {
                    lappend numbers $value
                    set reason ""
                    if {[dict exists $row min] && $value < [dict get $row min]} { set reason "$value $unit, below min [dict get $row min]" }
                    if {[dict exists $row max] && $value > [dict get $row max]} { set reason "$value $unit, above max [dict get $row max]" }
                    if {$reason eq ""} {
                        if {$key in $listed} { dict lappend result stale "$key: $value $unit, met" }
                        continue
                    }
                } else {
                    set reason "no value ($reason)"
                }
                dict lappend result [expr {$key in $listed ? "open" : "miss"}] "$key: $reason"
            }
            if {[llength $numbers] < 2} { error "row $name at $point has [llength $numbers] sample with a value, too few for a sigma" }
            set figure [statistics $numbers]
            dict set figure row $name
            dict set figure point $point
            dict set figure unit $unit
            dict set figure empty [expr {[llength $group] - [llength $numbers]}]
            dict lappend result figures $figure
        }
    }
    return $result
}

proc kilda::mc::figure_line {figure} {
    set unit [dict get $figure unit]
    set line "[dict get $figure row] [dict get $figure point]: [dict get $figure count] samples"
    foreach name {least greatest mean} { append line [format ", %s %.6g %s" $name [dict get $figure $name] $unit] }
    append line [format ", sigma %.4g %s" [dict get $figure sigma] $unit]
    if {[dict get $figure empty]} { append line ", [dict get $figure empty] without a value" }
    return $line
}
