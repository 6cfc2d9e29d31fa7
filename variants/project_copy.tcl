# copy of the project's tracked and new files into a fresh folder, with the drawn conveyor and
# its extraction (make extracted) when the copy simulates the extracted netlist
proc project_copy {root copy with_extraction} {
    file delete -force $copy
    file mkdir $copy
    cd $root
    foreach file [exec git ls-files --cached --others --exclude-standard] {
        file mkdir [file join $copy [file dirname $file]]
        file copy -force $file [file join $copy $file]
    }
    if {!$with_extraction} return
    foreach built {build/layout build/extracted_own} {
        if {![file isdirectory $built]} { error "$built is missing: run make extracted first" }
        file mkdir [file join $copy build]
        file copy -force $built [file join $copy $built]
    }
}
