# Code sweep at one corner: the model as the search uses it at every code,
# and the transistors on a coarse grid. A code whose run fails is kept as a
# failed row, and the bench exits non-zero once every code has been tried.
#   tclsh scripts/sweeps.tcl                    under signoff, one corner
#   tclsh scripts/sweeps.tcl collect RUN OUT    copies each corner's table to OUT
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts carrier.tcl]
source [file join $root model model.tcl]

namespace eval ::siecar::sweeps {
    variable grid {16 48 80 85 112 144 171 176 208 214 240}
}

proc ::siecar::sweeps::run {} {
    variable grid
    set folder [::siecar::spice::folder]
    set result [::siecar::carrier::calibrate]
    set params [dict get $result params]
    set curve [::siecar::model::curve $params [file join $folder model]]
    set transistors {}
    set failures 0
    foreach code $grid {
        if {[catch {::siecar::carrier::frequency_at $code sweep$code} hertz]} {
            dict set transistors $code [list failed [string map {\n " " , ";"} $hertz]]
            incr failures
        } else {
            dict set transistors $code [list ok $hertz]
        }
    }

    set stream [open [file join $folder sweep.csv] w]
    puts $stream "code,model_hz,transistor_hz,error_pct,status"
    set worst 0.0
    for {set code 0} {$code < 256} {incr code} {
        set model [lindex $curve $code]
        if {![dict exists $transistors $code]} {
            puts $stream [format "%d,%.6g,,," $code $model]
            continue
        }
        lassign [dict get $transistors $code] status value
        if {$status eq "failed"} {
            puts $stream [format "%d,%.6g,,,failed: %s" $code $model $value]
            continue
        }
        set error [expr {100.0 * ($model - $value) / $value}]
        set worst [expr {max($worst, abs($error))}]
        puts $stream [format "%d,%.6g,%.6g,%.4f,ok" $code $model $value $error]
    }
    close $stream
    ::siecar::spice::figure code [dict get $result pick code]
    ::siecar::spice::figure worst_error_pct $worst
    ::siecar::spice::figure failures $failures
    return $failures
}

# COLLECT
# One file a corner, headed by the command, the commit and the time of the
# run. A corner that wrote no table is kept with the end of its log.
proc ::siecar::sweeps::collect {run out command} {
    set here [pwd]
    cd [file dirname [file dirname [file normalize [info script]]]]
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " plus uncommitted changes"
    }
    cd $here
    file mkdir $out
    set corners [lsort [glob -nocomplain -type d -directory $run *]]
    if {![llength $corners]} {
        error "no corner folder under $run"
    }
    foreach folder $corners {
        set corner [file tail $folder]
        set table [file join $folder sweep.csv]
        set stream [open [file join $out $corner.csv] w]
        puts $stream "# made by: $command"
        puts $stream "# commit: $commit"
        puts $stream "# run: [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}], corner $corner"
        if {[file exists $table]} {
            puts -nonewline $stream [::siecar::measure::read_text $table "the sweep table"]
        } else {
            set log [file join $folder command.log]
            set tail [expr {[file exists $log] ? [lrange [split [::siecar::measure::read_text $log "the log"] \n] end-5 end] : "no log"}]
            puts $stream "# failed: no sweep table; end of its log follows"
            foreach line $tail {
                puts $stream "# $line"
            }
        }
        close $stream
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "collect"} {
        if {[catch {::siecar::sweeps::collect [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
            puts stderr "sweeps: $message"
            exit 1
        }
        exit 0
    }
    if {[catch {::siecar::sweeps::run} failures]} {
        puts stderr "sweep failed: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
