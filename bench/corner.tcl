# ============================================================================
# corner.tcl  corners and model headers for runs outside sign-off
# ============================================================================
# The corners are read from signoff/odisar.limits.toml, and the header loads
# the same sections of the kit's combined library, with the passive corner
# of the row swapped in.

namespace eval corner {}

proc corner::read {path name} {
    set file [open $path]
    set text [::read $file]
    close $file
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(\n\[|$)} $rest -> body
        set values [dict create res typ cap typ params {}]
        foreach line [split $body "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set values $key $value
            } elseif {[regexp {^\s*params\s*=\s*\{(.*)\}} $line -> inner]} {
                set params {}
                foreach pair [split $inner ","] {
                    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]} {
                        error "corner: cannot read the parameter '$pair' of a corner in $path"
                    }
                    lappend params $key $value
                }
                dict set values params $params
            } elseif {[regexp {^\s*(\w+)\s*=\s*([-0-9.eE+]+)\s*$} $line -> key value]} {
                dict set values $key $value
            }
        }
        if {[dict exists $values name] && [dict get $values name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $values $key]} {
                    error "corner: $name in $path has no $key"
                }
            }
            return $values
        }
    }
    error "corner: no corner named '$name' in $path"
}

# Cards of a section of the kit's library, with the sections it calls
proc corner::section {path name} {
    set file [open $path]
    set text [::read $file]
    close $file
    set start [string first "\n.lib $name\n" "\n$text"]
    if {$start < 0} {
        error "corner: no section $name in $path"
    }
    set body [string range $text [expr {$start + [string length ".lib $name\n"]}] end]
    set body [string range $body 0 [expr {[string first "\n.endl" $body] - 1}]]
    set cards {}
    set folder [file dirname $path]
    foreach line [split $body "\n"] {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend cards $line
        }
    }
    return $cards
}

# Header and cells of a run outside sign-off, written into folder: sar_array
# and sar_trim from their extraction, the other cells from their schematics.
# Returns the supply, the header's path and the cells' path.
proc corner::files {root folder name cells {seed 0}} {
    set values [read [file join $root signoff odisar.limits.toml] $name]
    set header [file join $folder header.spice]
    set file [open $header w]
    puts $file [header $values $seed]
    close $file
    set netlist [file join $folder cells.spice]
    set file [open $netlist w]
    foreach cell $cells {
        if {$cell in {sar_array sar_trim}} {
            set path [file join $root build extracted $cell.spice]
        } else {
            set path [file join $root build xschem $cell.spice]
        }
        if {![file readable $path]} {
            close $file
            error "corner: $path is missing; run make netlist and make extracted"
        }
        set source [open $path]
        puts $file [::read $source]
        close $source
    }
    close $file
    return [list [dict get $values vdd] $header $netlist]
}

# Supply, header, cells and run folder of a bench: from signoff's
# environment under sign-off, else written by corner::files into
# build/PLACE/RUN for the corner given by hand
proc corner::setup {root bench place corner_name cells {run ""} {seed 0}} {
    global env
    if {[info exists env(SIGNOFF_HEADER)]} {
        if {$seed > 0} {
            error "$bench: -seed is for runs outside sign-off, whose header sets the mismatch"
        }
        return [list $env(SIGNOFF_VDD) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
    }
    if {$corner_name eq ""} {
        error "$bench: give -corner NAME outside sign-off"
    }
    if {$run eq ""} {
        set run $corner_name
    }
    set folder [file join $root build $place $run]
    file mkdir $folder
    lassign [files $root $folder $corner_name $cells $seed] vdd header netlist
    return [list $vdd $header $netlist $folder]
}

# A seed above 0 turns on the kit's mismatch with that seed
proc corner::header {values {seed 0}} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [join [section $library [dict get $values process]] "\n"]
    set res [dict get $values res]
    set cap [dict get $values cap]
    if {$res ne "typ"} {
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    if {$seed > 0} {
        if {![string match "*.param MC_MM_SWITCH=0*" $text]} {
            error "corner: the kit's library has no mismatch switch to turn on"
        }
        set text [string map {".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1"} $text]
    } else {
        set seed 1
    }
    append text "\n.option seed=$seed\n.temp [dict get $values temp]\n.param vdd=[dict get $values vdd]\n"
    foreach {key value} [dict get $values params] {
        append text ".param $key=$value\n"
    }
    return $text
}
