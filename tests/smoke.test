package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
test smoke-1 {tclsh works} {expr {1+1}} 2
cleanupTests
