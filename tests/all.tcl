# Test runner

package require tcltest 2.5
namespace import tcltest::*

# Keep scratch files out of the tree
set here [file dirname [file normalize [info script]]]
set scratch [file join $here .. build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -verbose {pass error} {*}$argv

# Count results over every test file
set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    if {[info exists numTests(Passed)]} {
        incr ::passed $numTests(Passed)
        incr ::failed $numTests(Failed)
        incr ::skipped $numTests(Skipped)
    }
}

# Run each test file in a child interpreter
runAllTests

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
