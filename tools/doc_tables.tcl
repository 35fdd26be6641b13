# Copies the row tables that `signoff run` writes (build/signoff/NAME/spec/
# table.md) into a document, with a line that names the run. In a Markdown
# file the table goes between <!-- table NAME --> and <!-- end table NAME -->
# as it is; in a reStructuredText file it goes between the comments
# ".. table NAME" and ".. end table NAME" as a list-table. Two names are
# tables of figures rather than rows, from the same run of
# signoff/copstart.toml: "model", the model bench's command.log at each
# corner, and "supply", the supply bench's post.log at each corner. The name
# "thresholds" summarises record/pg_thresholds.csv (make record-pg), and
# "cself" record/vout_vs_cself.csv (make record-srf); the first line of each
# record names its runs.
# Usage: tclsh tools/doc_tables.tcl RUN FILE NAME ...

set tools [file dirname [file normalize [info script]]]
source [file join $tools records.tcl]
source [file join [file dirname $tools] model run.tcl]

proc fail {message} {
    puts stderr "doc_tables: $message"
    exit 1
}

# The cells of one Markdown table row, "| a | b |".
proc cells {line} {
    set inner [string range [string trim $line] 1 end-1]
    lmap cell [split $inner |] {string trim $cell}
}

# A Markdown row table as an RST list-table whose first row is the header.
proc list_table {table title} {
    set lines [split $table \n]
    if {![string match "|*" [lindex $lines 0]]} {
        fail "not a table: [lindex $lines 0]"
    }
    set header [cells [lindex $lines 0]]
    set body ".. list-table:: $title\n   :header-rows: 1\n"
    foreach line [concat [list [lindex $lines 0]] [lrange $lines 2 end]] {
        set row [cells $line]
        if {[llength $row] != [llength $header]} {
            fail "a row of $title has [llength $row] cells, not [llength $header]"
        }
        set marker "*"
        foreach cell $row {
            append body "\n   $marker - $cell"
            set marker " "
        }
    }
    return "$body\n"
}

set corners {tt slow_cold fast_hot}

# The "name = value" lines of a bench's log.
proc figures {path} {
    if {[catch {read_file $path} text]} {
        fail "no figures at $path"
    }
    model::figures $text
}

proc figure {values name path} {
    if {![dict exists $values $name]} {
        fail "$name not in $path"
    }
    dict get $values $name
}

# A Markdown table from a header and rows of cells.
proc markdown {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc model_table {} {
    global corners
    set rows {}
    foreach corner $corners {
        set path [file join build signoff copstart spec model ${corner}_vdd_0.2 command.log]
        set v [figures $path]
        lappend rows [list $corner \
            "[figure $v vout_transistor_v $path] V" "[figure $v vout_model_v $path] V" \
            "[figure $v vout_err_pct $path] %" "[figure $v isat_pa $path] pA" [figure $v n_ideal $path] \
            "[figure $v va_gate_v $path] V" "[figure $v f_core_mhz $path] MHz" "[figure $v f_model_mhz $path] MHz"]
    }
    markdown {corner transistors model vout_err_pct Isat n "gate amplitude" "f core" "f model (2.18)"} $rows
}

proc supply_table {} {
    global corners
    set limits {tt 150 slow_cold 150 fast_hot 300}
    set rows {}
    foreach corner $corners {
        set path [file join build signoff copstart spec supply $corner post.log]
        set v [figures $path]
        lappend rows [list $corner "[figure $v supply_na $path] nA" "[dict get $limits $corner] nA" [figure $v pg_high $path]]
    }
    markdown {corner current limit "pg high"} $rows
}

# Per corner: the thresholds of the 30 samples and the nominal run at the
# static rate, and the largest change of each between the two rates.
proc thresholds_table {} {
    global corners
    set path [file join record pg_thresholds.csv]
    if {![file exists $path]} {
        fail "no record at $path"
    }
    set rows [read_record $path]
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            fail "$path: [dict get $row corner] [dict get $row rate_v_per_us] [dict get $row sample] has status [dict get $row status]"
        }
    }
    set rates [lsort -unique -real -decreasing [lmap row $rows {dict get $row rate_v_per_us}]]
    if {[llength $rates] != 2} {
        fail "$path holds [llength $rates] rates, not two"
    }
    lassign $rates static half
    set table {}
    foreach corner $corners {
        set runs [select $rows corner $corner rate_v_per_us $static]
        set line [list $corner]
        foreach name {rise_v fall_v hyst_v} {
            set list {}
            set change 0
            foreach run $runs {
                set sample [dict get $run sample]
                set other [select $rows corner $corner rate_v_per_us $half sample $sample]
                if {[llength $other] != 1} {
                    fail "$path: no single run of $corner sample $sample at $half V/us"
                }
                set value [dict get $run $name]
                lappend list $value
                set change [expr {max($change, abs($value - [dict get [lindex $other 0] $name]))}]
            }
            set list [lsort -real $list]
            lappend line "[lindex $list 0] to [lindex $list end]"
            if {$name ne "hyst_v"} {
                lappend line [format %.1f [expr {$change * 1e3}]]
            }
        }
        lappend table $line
    }
    markdown [list corner "rising (V)" "change at $half V/us (mV)" "falling (V)" \
        "change at $half V/us (mV)" "hysteresis (V)"] $table
}

# Per self-capacitance and corner: the start-up at 150 and 200 mV, the
# unloaded output at 250 mV, and the rows of the record that missed. The
# rows are the record's columns that hold only pass, miss or nothing, as
# tools/record.tcl writes its limits.
proc cself_table {} {
    set path [file join record vout_vs_cself.csv]
    if {![file exists $path]} {
        fail "no record at $path"
    }
    set rows [read_record $path]
    set limitNames {}
    foreach name [dict keys [lindex $rows 0]] {
        set filled [lsearch -all -inline -not -exact [lmap row $rows {dict get $row $name}] {}]
        if {[llength $filled] && [lsearch -not -regexp $filled {^(pass|miss)$}] < 0} {
            lappend limitNames $name
        }
    }
    set cselfs [lsort -unique -real [lmap row $rows {dict get $row cself_pf}]]
    set present [lsort -unique [lmap row $rows {dict get $row corner}]]
    set corners {}
    foreach corner [concat {tt slow_cold fast_hot} $present] {
        if {$corner in $present && $corner ni $corners} {
            lappend corners $corner
        }
    }
    set table {}
    foreach cself $cselfs {
        foreach corner $corners {
            set runs [select $rows cself_pf $cself corner $corner]
            if {[llength $runs] == 0} continue
            set low [select $runs bench startup vdd_v 0.150]
            set high [select $runs bench startup vdd_v 0.200]
            set unloaded [select $runs bench noload]
            set first [lindex $runs 0]
            set label [expr {$cself == 0 ? "none" : "$cself pF ([dict get $first srf_l1_mhz], [dict get $first srf_l2_mhz] MHz)"}]
            set line [list $label $corner]
            foreach {runList figure} [list $low vout_v $high t09_us $high vout_v $high pin_uw $high pg_v $high pg_edges $unloaded vmax_v] {
                if {[llength $runList] == 0} {
                    lappend line ""
                } elseif {[dict get [lindex $runList 0] status] ne "ok"} {
                    lappend line failed
                } else {
                    lappend line [dict get [lindex $runList 0] $figure]
                }
            }
            set missed {}
            foreach run $runs {
                foreach name $limitNames {
                    if {[dict get $run $name] eq "miss"} {
                        lappend missed $name
                    }
                }
            }
            lappend line [expr {[llength $missed] ? [join $missed ", "] : "none"}]
            lappend table $line
        }
    }
    markdown {"self-capacitance (L1, L2 self-resonance)" corner "150 mV: vout (V)" "200 mV: t09 (us)" \
        "200 mV: vout (V)" "200 mV: pin (uW)" "200 mV: pg (V)" "200 mV: pg edges" \
        "250 mV unloaded: vmax (V)" "rows missed"} $table
}

set run [lindex $argv 0]
set document [lindex $argv 1]
set names [lrange $argv 2 end]
if {$run eq "" || $document eq "" || [llength $names] == 0} {
    fail "usage: tclsh tools/doc_tables.tcl RUN FILE NAME ..."
}
set rst [string match *.rst $document]

if {[catch {open $document} handle]} {
    fail "cannot read $document"
}
set text [read $handle]
close $handle

foreach name $names {
    if {$name eq "model"} {
        set path "the model bench's command.log at each corner in build/signoff/copstart/spec/model"
        set table [model_table]
        set title "Model bench at 200 mV"
    } elseif {$name eq "thresholds"} {
        set path "record/pg_thresholds.csv"
        set table [thresholds_table]
        set title "Power-good thresholds over 30 mismatch samples and the nominal run, at the static rate (make record-pg)"
    } elseif {$name eq "cself"} {
        set path "record/vout_vs_cself.csv"
        set table [cself_table]
        set title "Start-up and unloaded output against the inductors' self-capacitance, the same on every L1 and L2 (make record-srf)"
    } elseif {$name eq "supply"} {
        set path "the supply bench's post.log at each corner in build/signoff/copstart/spec/supply"
        set table [supply_table]
        set title "Supervisor supply current at vout = 1.0 V (reference and pgcomp, pg high)"
    } else {
        set path [file join build signoff $name spec table.md]
        if {[catch {open $path} handle]} {
            fail "no table at $path"
        }
        set table [string trim [read $handle]]
        close $handle
        if {![string match "| Row |*" $table]} {
            fail "$path is not a row table"
        }
        set title "Rows of signoff/$name.toml"
    }
    if {$rst} {
        set begin ".. table $name"
        set end ".. end table $name"
        set table [list_table $table $title]
    } else {
        set begin "<!-- table $name -->"
        set end "<!-- end table $name -->"
    }
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "$document has no markers for $name"
    }
    set body "$begin\n\nGenerated by tools/doc_tables.tcl from $path of $run.\n\n$table\n"
    set text [string replace $text $first [expr {$last - 1}] $body]
}

set handle [open $document w]
puts -nonewline $handle $text
close $handle
