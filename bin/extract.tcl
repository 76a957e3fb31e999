#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ubiety
exit [::ubiety::command_line extract.tcl ::ubiety::extract_substrate $argv {}]
