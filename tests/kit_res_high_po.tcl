crashbackups stop
drc off
drc euclidean on
drc style drc(full)

# the generator draws no usable device while units print their suffix, so each device restores these
set start_units [units]
set widths {0.35 0.69 1.41 2.85 5.73}
set lengths {0.50 0.51}

proc width_tag {width} {
    return [string map {. p} [format %.2f $width]]
}

# one kit device and its drc errors
proc check_device {width length} {
    set tag [width_tag $width]_[string map {. p} [format %.3f $length]]
    cellname create kit_$tag
    load kit_$tag

    # magic::gencell places its instance at the box, which -dnull starts without
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_[width_tag $width] r_$tag w $width l $length
    set device [instance list celldef r_$tag]
    if {$device eq ""} {
        error "the generator drew no device at w=$width l=$length"
    }
    set parameters [cellname list property $device parameters]
    if {[dict get $parameters w] != $width || [dict get $parameters l] != $length} {
        error "the generator drew w=[dict get $parameters w] l=[dict get $parameters l] for w=$width l=$length"
    }

    load $device
    units microns print
    select top cell
    expand

    # magic's xhrpoly body, which its width rule sees
    select clear
    select area xhrpoly
    set body [select bbox]
    if {[llength $body] != 4} {
        error "the device at w=$width l=$length holds no xhrpoly"
    }
    lassign [lmap value $body {string trimright $value um}] left bottom right top
    if {abs($right - $left - $width) > 0.001} {
        error "the device at w=$width l=$length has an xhrpoly body [expr {$right - $left}] um wide"
    }
    set body_size [format "%.3fx%.3f" [expr {$right - $left}] [expr {$top - $bottom}]]
    select clear

    select top cell
    box grow center 2um
    drc check
    drc catchup

    set total 0
    set rules {}
    foreach {why boxes} [drc listall why] {
        incr total [llength $boxes]
        lappend rules "[llength $boxes] of '$why'"
    }
    if {$total != [drc list count total]} {
        error "drc listall and drc count disagree at w=$width l=$length"
    }
    if {$rules eq {}} {
        set rules [list "no error"]
    }
    units {*}$::start_units
    puts [format "res_high_po w=%.2f l=%.3f xhrpoly=%s errors=%d %s" $width $length $body_size $total [join $rules "; "]]
}

if {[catch {
    puts "drc style [drc list style]"
    foreach width $widths {
        foreach length $lengths {
            check_device $width $length
        }
    }
} problem]} {
    puts "kit_res_high_po: $problem"
    exit 1
}
quit -noprompt
