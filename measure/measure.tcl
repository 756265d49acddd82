set here [file dirname [file normalize [info script]]]
foreach part {wave freq settle step dnl tone bits wires wake} {
    source [file join $here $part.tcl]
}
namespace eval ::siecar::measure { namespace export {[a-z]*} }
