# ------------------------------------------------------------------------
# powerup.test   tests of the power-up bench's own parsing
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts powerup.tcl]

# ---------------------------------------------------------------- operating point
set log "No. of Data Rows : 1\ncsa_out = 0.698767\nbaseline = 0.27045\npedestal = 0.241182\n"

test operating-values {each value is read by its own name} -body {
    list [operating_value $log csa_out] [operating_value $log baseline] [operating_value $log pedestal]
} -result {0.698767 0.27045 0.241182}

test operating-missing {a value the log lacks fails} -body {
    operating_value "csa_out = 0.7\n" baseline
} -returnCodes error -match glob -result {*gave no baseline*}

test operating-garbled {a value that is no number fails} -body {
    operating_value "baseline = nan(ind)\n" baseline
} -returnCodes error -match glob -result {*gave no baseline*}

test operating-prefix {a longer name is not taken for a shorter one} -body {
    operating_value "csa_out_old = 0.1\n" csa_out
} -returnCodes error -match glob -result {*gave no csa_out*}

# ---------------------------------------------------------------- environment
test environment-missing {a run outside sign-off fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    require_environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_* is not set}

cleanupTests
