namespace eval ::siecar::search {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable required {table}
    variable optional {d0 0 d1 0 k 0 target 1140}
}
source [file join [file dirname [file normalize [info script]]] fit.tcl]

proc ::siecar::search::sources {} {
    variable root
    return [list \
        [file join $root rtl siecar_clock_gate.sv] \
        [file join $root rtl siecar_search.sv] \
        [file join $root model siecar_carrier.sv] \
        [file join $root model siecar_search_rig.sv] \
        [file join $root model siecar_search_top.sv]]
}

# BUILD
# A bench is compiled once for each working directory and rebuilt only
# when a source is newer than the image.
proc ::siecar::search::build {workdir {top siecar_search_top} {files {}}} {
    if {![llength $files]} {
        set files [sources]
    }
    file mkdir $workdir
    set image [file join $workdir $top.vvp]

    set stale [expr {![file exists $image]}]
    foreach source $files {
        if {!$stale && [file mtime $source] > [file mtime $image]} {
            set stale 1
        }
    }
    if {!$stale} {
        return $image
    }

    # Compile beside the image and rename, so a concurrent run never loads a partial file.
    set partial $image.[pid]
    if {[catch {exec iverilog -g2012 -s $top -o $partial {*}$files 2>@1} message]} {
        file delete -force $partial
        error "$top does not compile: $message"
    }
    file rename -force $partial $image
    return $image
}

# PARAMETERS
proc ::siecar::search::plusargs {params} {
    variable required
    variable optional

    if {[catch {dict size $params}]} {
        error "parameters are not a dictionary: $params"
    }
    dict for {key value} $params {
        if {$key ni $required && ![dict exists $optional $key]} {
            error "unknown search parameter '$key'"
        }
    }

    set values $optional
    foreach key $required {
        if {![dict exists $params $key]} {
            error "search parameter '$key' is missing"
        }
    }
    set values [dict merge $values $params]

    set arguments {}
    dict for {key value} $values {
        if {$key eq "target"} {
            if {![string is digit -strict $value] || [scan $value %d] > 4095} {
                error "target must be a count from 0 to 4095, not '$value'"
            }
            lappend arguments +target=[scan $value %d]
        } elseif {$key eq "table"} {
            lappend arguments {*}[table_arguments $value]
        } else {
            if {![string is double -strict $value]
                    || [catch {expr {abs(double($value)) < 1e15}} finite] || !$finite} {
                error "search parameter $key must be a finite number, not '$value'"
            }
            lappend arguments +$key=[format %.17g $value]
        }
    }
    return $arguments
}

# One +fCODE=HZ argument a fit code, as model/siecar_carrier.sv reads them.
proc ::siecar::search::table_arguments {table} {
    set codes $::siecar::model::fit_codes
    if {[llength $table] != [llength $codes]} {
        error "the map's table holds [llength $table] frequencies, not [llength $codes]"
    }
    set arguments {}
    foreach code $codes hertz $table {
        if {![string is double -strict $hertz] || $hertz <= 0 || $hertz >= 1e12} {
            error "the map's frequency at code $code must be a positive number, not '$hertz'"
        }
        lappend arguments +f$code=[format %.17g $hertz]
    }
    return $arguments
}

# RUN
proc ::siecar::search::run {params workdir} {
    set arguments [plusargs $params]
    set image [build [file normalize $workdir]]

    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "siecar search bench failed: $output"
    }
    if {![regexp -line {^result code=([0-9]+) done=([01]) miss=([01]) count=(-?[0-9]+)$} \
            $output -> code done miss count]} {
        error "siecar search bench printed no result: $output"
    }
    if {!$done} {
        error "siecar search never asserted done (code $code)"
    }
    return [dict create code $code done $done miss $miss count $count]
}

# COMMAND LINE
proc ::siecar::search::main {arguments} {
    variable root
    set params {}
    set workdir [file join $root build search]

    if {[llength $arguments] % 2} {
        error "usage: tclsh model/search.tcl -table {HZ at codes 0 32 ... 224 255} ?-d0 HZ -d1 HZ -k CODE? ?-target N? ?-workdir DIR?"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -table - -d0 - -d1 - -k - -target {
                dict set params [string range $option 1 end] $value
            }
            -workdir {
                set workdir $value
            }
            default {
                error "unknown option '$option'"
            }
        }
    }

    set result [run $params $workdir]
    foreach key {code done miss count} {
        puts "$key = [dict get $result $key]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::siecar::search::main $::argv} message]} {
        puts stderr "search: $message"
        exit 1
    }
}
