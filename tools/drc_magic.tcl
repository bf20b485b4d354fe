# Magic's full DRC of the abutted arrays, from DRC_GDS, DRC_TOP, DRC_ROWS_SHA256 and DRC_REPORT in the environment

# Magic goes on to its prompt after an error in a script and then exits 0 at the end of its input,
# so every step runs under one catch that exits 1.
proc fail {message} {
    puts stderr "drc_magic.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# Magic reads a cut-off GDS as far as it goes and carries on, so we look for the closing record ourselves
proc has_endlib {path} {
    set file [open $path rb]
    seek $file [expr {max(0, [file size $path] - 4096)}]
    set tail [string trimright [read $file] "\x00"]
    close $file
    return [expr {[string range $tail end-2 end] eq "\x00\x04\x04"}]
}

proc microns {units picometres} {
    return [format %.3f [expr {$units * $picometres / 1e6}]]
}

proc run {} {
    set gds [setting DRC_GDS]
    set top [setting DRC_TOP]
    set sha [setting DRC_ROWS_SHA256]
    set report_path [setting DRC_REPORT]
    set style drc(full)

    # setup
    crashbackups stop
    random seed 1
    drc off
    drc euclidean on
    drc style $style
    if {[drc list style] ne $style} {
        fail "DRC style is [drc list style], not $style"
    }

    # full style in force
    set canary drc_magic_canary
    cellname create $canary
    load $canary
    box 0um 0um 1um 1um
    paint ndiff
    select top cell
    if {[string first "(LU.2)" [drc listall why]] < 0} {
        fail "style $style finds no LU.2 error in a lone n-diffusion"
    }

    # read
    if {![file readable $gds]} {
        fail "cannot read $gds"
    }
    if {![has_endlib $gds]} {
        fail "$gds does not end in an ENDLIB record"
    }
    gds read $gds
    if {[cellname list exists $top] eq "0"} {
        fail "$gds holds no cell $top after reading"
    }
    load $top
    select top cell
    set bounds [box values]
    if {[llength [cellname list children $top]] == 0} {
        fail "$top has no subcells"
    }

    # report header
    set report [open $report_path w]
    puts $report "# drc magic of $gds, top $top, deck $style"
    puts $report "# rows sha256 $sha"
    flush $report

    # Check a flat copy. Magic keeps a cell's own errors in that cell and checks only where subcells meet
    # in the parent, so the top misses what lies inside one cell, while each cell checked on its own has
    # LU.2, LU.3 and nwell.4 errors that its neighbours' taps clear.
    set flat ${top}__flat
    flatten -nolabels $flat
    load $flat
    select top cell
    if {[llength [cellname list children $flat]] != 0 || [box values] ne $bounds} {
        fail "flattening $top gave [llength [cellname list children $flat]] subcells and a box of [box values], not $bounds"
    }

    # No drc check and drc catchup: drc listall why checks the area itself and gives the same boxes
    # in a third of their time.
    set found [drc listall why]

    # error boxes
    set picometres [expr {round([cif scale out] * 1e6)}]
    set lines {}
    foreach {why boxes} $found {
        set rule [string map {" " _} [string trim $why]]
        foreach box $boxes {
            set corners {}
            foreach units $box {
                lappend corners [microns $units $picometres]
            }
            lappend lines "$rule [join $corners { }]"
        }
    }
    set lines [lsort -dictionary -unique $lines]
    foreach line $lines {
        puts $report $line
    }
    puts $report "# end: [llength $lines] errors"
    close $report
}

if {[catch run message]} {
    fail $message
}
exit 0
