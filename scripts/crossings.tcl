# ------------------------------------------------------------------
# crossings.tcl: result table of the crossing runs
# ------------------------------------------------------------------

# usage: tclsh scripts/crossings.tcl RUNS CORNERS [DOCUMENT]
# RUNS holds, for each configuration, the folder that signoff sim wrote
# (--out RUNS/NAME) and its printed output RUNS/NAME.log. CORNERS is the
# comma-separated list of corners. DOCUMENT is crossings (the default),
# for make crossings, or sweep, for make sweep.

lassign $argv runs corner_list document
if {$corner_list eq ""} { error "usage: crossings.tcl RUNS CORNERS \[DOCUMENT\]" }
if {$document eq ""} { set document crossings }
set corners [split $corner_list ,]

set documents {
    crossings {
        configurations {deskew detector}
        figure_rows    {offset_width detector.offset_width_ps ps}
        file           crossings.rst
        title          "Results at the crossings"
        intro {
            "Each block's shortest bench ran once at the crossings of the supply and"
            "temperature ranges and with the passives against the transistors: the line"
            "bench for the legs, and the detector bench for the receivers, the detector"
            "and the divider in its fixture. The verdict is the one that signoff sim"
            "printed for the row over these corners."
        }
    }
    stepped {
        configurations {deskew}
        file           short_deck.rst
        figure_rows    {}
        title          "Short stepped run against the whole leg"
        intro {
            "At each corner one leg stepped its fine code from 0 to 63 at the lock coarse"
            "code, each code held for two reference periods, and the short stepped run"
            "(a few coarse stages, the multiplexer path that their edges reach, the"
            "register, the fine section, the output buffer and the route) stepped the same"
            "codes once each. Both time each step from the selected tap to MID, the whole"
            "leg from the second edge of a code to the first of the next. The figures give"
            "the largest difference between the two runs' steps and the whole leg's largest"
            "spread between the two edges of one code. The verdict is the one that signoff"
            "sim printed for the row over these corners."
        }
    }
    sweep {
        configurations {deskew}
        figure_rows    {}
        file           code_sweep.rst
        title          "Code steps around the loading edge"
        intro {
            "One leg at each corner took coarse steps, carries and the fine steps at"
            "the middle carries of the fine code (15 to 16 and 31 to 32), each up and"
            "back down at every launch. Launches were set every 0.1 ns within 0.5 ns of"
            "the register's loading edge at one code above the lock code and every 1 ns"
            "elsewhere in the period. The edge moves with the code, so the figures give"
            "how many launches came within 0.5 ns of their own loading edge and the"
            "largest gap between them. The controller's code bus keeps 0.5 ns from that"
            "edge, so the launches inside the window show the margin behind it. The"
            "verdict is the one that signoff sim printed for the row over these corners."
        }
    }
}
if {![dict exists $documents $document]} {
    error "crossings: document must be one of [dict keys $documents], not \"$document\""
}
set configurations [dict get $documents $document configurations]

proc read_lines {path} {
    if {![file readable $path]} { error "crossings: $path is missing; run make $::document" }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

# ------------------------------------------------------------------
# Figures and verdicts
# ------------------------------------------------------------------

set rows {}
set figures {}
foreach configuration $configurations {
    set log [read_lines [file join $runs $configuration.log]]

    # a row that no run measured still has its verdict in the log
    foreach line $log {
        if {[regexp {^row (\S+), ([^:]+)} $line -> row verdict]} {
            dict set rows $configuration/$row verdict $verdict
            dict set rows $configuration/$row values {}
        }
    }
    foreach line $log {
        # A bench line that holds no figures says why its run gave none
        # (a failure or a time-out).
        if {[regexp {^(\S+) (\S+): ([a-z_]+=\S+(, [a-z_]+=\S+)*)$} $line -> bench corner printed]} {
            foreach pair [split $printed ,] {
                lassign [split [string trim $pair] =] name value
                if {![string is double -strict $value]} {
                    error "crossings: $bench at $corner printed $name as \"$value\""
                }
                dict set figures $bench.$name $corner $value
            }
        } elseif {[regexp {^(\S+) (\S+): (.*)$} $line -> bench corner message]} {
            lappend failures "$configuration, $bench at $corner: $message"
        }
    }

    set table [file join $runs $configuration spec values.csv]
    set lines [read_lines $table]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "crossings: $table has an unknown header"
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row corner value unit netlist
        if {![dict exists $rows $configuration/$row]} {
            error "crossings: row $row of $table has no verdict in the log"
        }
        if {![string is double -strict $value]} {
            error "crossings: row $row at $corner has the value \"$value\""
        }
        dict set rows $configuration/$row values $corner $value
        dict set rows $configuration/$row unit $unit
        dict set rows $configuration/$row netlist $netlist
    }
}
if {![dict size $rows]} { error "crossings: no row in the runs under $runs" }

# commit of the runs
if {[catch {exec git rev-parse --short HEAD} commit]} {
    error "crossings: the commit of the runs can't be read from git"
}
if {[catch {exec git status --porcelain --untracked-files=no} changes]} {
    error "crossings: the state of the working tree can't be read from git"
}
set run_source [expr {$changes eq "" ? "commit $commit" : "the working tree after commit $commit"}]

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

set file  [dict get $documents $document file]
set title [dict get $documents $document title]
set rule  [string repeat - 66]
puts ".. $rule"
puts ".. $file: [string tolower $title 0 0], written by make $document"
puts ".. $rule"
puts ""
puts [string repeat = [string length $title]]
puts $title
puts [string repeat = [string length $title]]
puts ""
puts "This file is written by \`\`make $document\`\` (scripts/crossings.tcl) from the"
puts "runs in build/$document, and is replaced each time the target runs. The"
puts "runs were made on $run_source."
puts ""
foreach line [dict get $documents $document intro] { puts $line }
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - row"
foreach corner $corners { puts "     - $corner" }
puts "     - unit"
puts "     - verdict"
dict for {key row} $rows {
    set name [lindex [split $key /] 1]
    puts "   * - $name"
    foreach corner $corners {
        if {[dict exists $row values $corner]} {
            puts "     - [dict get $row values $corner]"
        } else {
            puts "     - no value"
        }
    }
    puts "     - [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]"
    puts "     - [dict get $row verdict]"
}

# figures with no row of their own, such as the detector transition's width
foreach {name figure unit} [dict get $documents $document figure_rows] {
    puts "   * - $name"
    foreach corner $corners {
        if {[dict exists $figures $figure $corner]} {
            puts "     - [dict get $figures $figure $corner]"
        } else {
            puts "     - no value"
        }
    }
    puts "     - $unit"
    puts "     - no limit"
}
puts ""
puts "Every figure that the benches printed in these runs:"
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - figure"
foreach corner $corners { puts "     - $corner" }
dict for {name values} $figures {
    puts "   * - $name"
    foreach corner $corners {
        puts "     - [expr {[dict exists $values $corner] ? [dict get $values $corner] : "no value"}]"
    }
}
puts ""
if {[info exists failures]} {
    puts "Runs that failed:"
    puts ""
    foreach failure $failures { puts "- $failure" }
} else {
    puts "No run failed."
}
