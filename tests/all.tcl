# Runs every tests/*.test file with tcltest and ends with the plain line
# "N passed, M failed, K skipped"; exits non-zero when any test failed or
# none ran.
package require tcltest 2
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set ::skafa_root [file dirname [testsDirectory]]
# runAllTests ends with one more cleanup that carries the totals of all files
proc tcltest::cleanupTestsHook {} {
    set ::last [list $::tcltest::numTests(Total) $::tcltest::numTests(Passed) \
        $::tcltest::numTests(Failed) $::tcltest::numTests(Skipped)]
}
runAllTests
lassign $::last t p f s
puts "$p passed, $f failed, $s skipped"
if {$f > 0 || $t == 0} { exit 1 }
