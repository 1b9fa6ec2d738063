# ------------------------------------------------------------------------------
# runner_sample.test          one passing and one failing case for runner.test
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$::argv

test sample-1 {passes} -body {expr {1 + 1}} -result 2
test sample-2 {fails on purpose} -body {expr {1 + 1}} -result 3

cleanupTests
