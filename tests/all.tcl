# SKAFA test runner

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
configure -testdir [file join $root tests] -tmpdir [file join $root build tests tmp] -singleproc 1 {*}$argv
set ::skafa_root $root

# Keep the totals of all files: runAllTests ends with one more cleanup that carries them
proc tcltest::cleanupTestsHook {} {
    set ::last [list $::tcltest::numTests(Total) $::tcltest::numTests(Passed) \
        $::tcltest::numTests(Failed) $::tcltest::numTests(Skipped)]
}
runAllTests

# Report, and fail when a test failed or none ran
lassign $::last total passed failed skipped
puts "$passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $total == 0} { exit 1 }
