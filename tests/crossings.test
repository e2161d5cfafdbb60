# ------------------------------------------------------------------------
# crossings.test   tests of the crossings table
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases]
set config [file join $cases crossings_config.toml]
set limits [file join $cases crossings_limits.toml]

# ---------------------------------------------------------------- TOML subset
test toml-rows {rows with numbers, lists, booleans and comments} -body {
    set rows [crossings::tables [crossings::read_toml $limits] {[[spec]]}]
    list [llength $rows] \
         [dict get [lindex $rows 0] figure] \
         [dict get [lindex $rows 0] about] \
         [dict get [lindex $rows 2] corners] \
         [dict get [lindex $rows 3] stretch]
} -result {4 loop.pm_deg {Loop phase margin, # kept in the string} {tt ff_hot} true}

test toml-missing {a missing file fails} -body {
    crossings::read_toml [file join $cases no_such_file.toml]
} -returnCodes error -match glob -result {*missing*}

test toml-garbled {a bare word as a value fails} -body {
    crossings::read_toml [file join $cases crossings_garbled.toml]
} -returnCodes error -match glob -result {*line 3: cannot read the value*}

test runs-pairs {every bench at every corner, in order} -body {
    crossings::runs $config
} -result {loop slow loop fast}

# ---------------------------------------------------------------- rows
test rows-every-corner {rows kept to fewer corners are left out} -body {
    lmap row [crossings::read_rows [list $limits]] {dict get $row name}
} -result {margin gain_window gain_stretch}

set window [dict create min 40 max 60]
test judge-low {the low end below the minimum misses, both orders} -body {
    list [crossings::judge $window 30 50] [crossings::judge $window 50 30]
} -result {missed missed}

test judge-high {the high end over the maximum misses} -body {
    list [crossings::judge $window 50 70] [crossings::judge $window 45 55]
} -result {missed met}

test judge-stretch {a stretch row says so} -body {
    crossings::judge [dict create max 50 stretch true] 55.5 55.5
} -result {missed, stretch}

# ---------------------------------------------------------------- run logs
test log-known {figures and a printed range} -body {
    set result [crossings::read_log [file join $cases crossings_slow.log] loop slow]
    list [dict get $result status] [dict get $result figures]
} -result {ran {pm_deg {52.5 52.5} gain_db {48.25 48.25} fc_mhz {3.1 4.7}}}

test log-failed {a run that exited 1 is a failure with its message} -body {
    set result [crossings::read_log [file join $cases crossings_fast_failed.log] loop fast]
    list [dict get $result status] [dict get $result message]
} -result {failed {the measure fc found nothing, and other figures rest on it}}

test log-missing {a missing log fails} -body {
    crossings::read_log [file join $cases no_such_file.log] loop slow
} -returnCodes error -match glob -result {*missing*}

test log-garbled {a value that is no number fails} -body {
    crossings::read_log [file join $cases crossings_garbled.log] loop slow
} -returnCodes error -match glob -result {*cannot read 'gain_db=fast'*}

test log-no-exit {a log cut before its exit status fails} -body {
    crossings::read_log [file join $cases crossings_no_exit.log] loop slow
} -returnCodes error -match glob -result {*no exit status*}

test log-no-figures {a run that exited 0 without figures fails} -body {
    crossings::read_log [file join $cases crossings_no_figures.log] loop slow
} -returnCodes error -match glob -result {*no figures*}

test log-backwards {a range that runs backwards fails} -body {
    crossings::read_log [file join $cases crossings_backwards.log] loop slow
} -returnCodes error -match glob -result {*backwards*}

# ---------------------------------------------------------------- table
proc table_lines {fast_log} {
    set directory [makeDirectory crossings_logs]
    file copy -force [file join $::cases crossings_slow.log] [file join $directory loop.slow.log]
    file copy -force [file join $::cases $fast_log] [file join $directory loop.fast.log]
    set out [file join $directory crossings.rst]
    crossings::table $::config $directory $out [list $::limits]
    set handle [open $out r]
    set lines [split [read $handle] "\n"]
    close $handle
    removeDirectory crossings_logs
    return $lines
}

proc row_of {lines first second} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $first && [lindex $fields 1] eq $second} {
            return $fields
        }
    }
    return {}
}

test table-known {each figure judged at each corner} -body {
    set lines [table_lines crossings_fast.log]
    list [row_of $lines loop.pm_deg margin] \
         [row_of $lines loop.gain_db gain_stretch] \
         [row_of $lines loop.fc_mhz none]
} -result {{loop.pm_deg margin 45 deg or more 52.5 met 41 missed} {loop.gain_db gain_stretch 50 dB or less 48.25 met 55.5 missed, stretch} {loop.fc_mhz none none 3.1..4.7 7}}

test table-failed {a failed run is tabled with its message} -body {
    set lines [table_lines crossings_fast_failed.log]
    list [row_of $lines loop.pm_deg margin] [row_of $lines loop fast]
} -result {{loop.pm_deg margin 45 deg or more 52.5 met run failed} {loop fast the measure fc found nothing, and other figures rest on it}}

test table-missing-log {a run without a log fails the table} -body {
    set directory [makeDirectory crossings_logs]
    file copy -force [file join $cases crossings_slow.log] [file join $directory loop.slow.log]
    catch {crossings::table $config $directory [file join $directory out.rst] [list $limits]} message
    removeDirectory crossings_logs
    set message
} -match glob -result {*loop.fast.log is missing*}

cleanupTests
