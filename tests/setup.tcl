# Common set-up of the test files: the project's packages and a scratch folder in build/
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
set scratch [file join $root build tests [file rootname [file tail $::argv0]]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# A point file's text with the line of one key replaced
proc with {text key value} {
    return [regsub -line "^$key .*$" $text [string map {\\ \\\\ & \\&} "$key $value"]]
}
