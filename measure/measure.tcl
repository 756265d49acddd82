set here [file dirname [file normalize [info script]]]
foreach part {wave freq settle step dnl tone bits wires} {
    source [file join $here $part.tcl]
}
namespace eval ::siecar::measure { namespace export {[a-z]*} }
