# pkgIndex.tcl -- `package require occam` inside Magic (lappend auto_path <repo>/tcl)
package ifneeded occam 0.1 [list apply {{dir} {
    foreach f {occam rules paint row build check compact route register reach} {
        uplevel #0 [list source [file join $dir $f.tcl]]
    }
    package provide occam 0.1
}} $dir]
