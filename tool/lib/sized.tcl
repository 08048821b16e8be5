namespace eval ::retina::sized {}

proc ::retina::sized::fail {message} {
    return -code error -errorcode {RETINA SIZED} $message
}

# Reads a data file of the tool, a dict with comment lines that is never
# evaluated, with the messages for a missing and for a garbled file.
proc ::retina::sized::data_file {path missing garbled} {
    if {![file readable $path]} {
        fail "$path: $missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body} count] || $count == 0} {
        fail "$path: $garbled"
    }
    return $body
}

proc ::retina::sized::load {path} {
    data_file $path "cannot read the design database (run retina size first)" "not a design database"
}

# Replaces every @part.field of a plan template with the database's value
# from the section that the template's sizing key names.
proc ::retina::sized::resolve {template where database} {
    if {![dict exists $template sizing]} {
        fail "$where: the template names no sizing section"
    }
    set section [dict get $template sizing]
    if {![dict exists $database $section]} {
        fail "$where: the design database has no section '$section'"
    }
    set sizes [dict get $database $section]
    set plan [dict remove $template sizing]
    dict for {name device} [dict get $plan devices] {
        dict for {key value} $device {
            if {![string match @* $value]} continue
            set path [split [string range $value 1 end] .]
            if {[llength $path] ni {1 2} || ![dict exists $sizes {*}$path]
                || [llength [dict get $sizes {*}$path]] != 1} {
                fail "$where: device $name key $key: '$value' is not in section $section of the design database"
            }
            dict set plan devices $name $key [dict get $sizes {*}$path]
        }
    }
    return $plan
}

proc ::retina::sized::write_plan {plan path source} {
    set lines [list "# written by tool/retina plan from $source; do not edit" ""]
    foreach key {cell kit ports nets} {
        lappend lines [list $key [dict get $plan $key]]
    }
    if {[dict exists $plan instances]} {
        lappend lines "" "instances \{"
        dict for {name instance} [dict get $plan instances] {
            lappend lines "    [list $name $instance]"
        }
        lappend lines "\}"
    }
    lappend lines "" "devices \{"
    dict for {name device} [dict get $plan devices] {
        lappend lines "    [list $name $device]"
    }
    lappend lines "\}"
    write_text $path "[join $lines \n]\n"
}

proc ::retina::sized::write_text {path text} {
    if {[file isdirectory $path]} {
        fail "$path: is a folder"
    }
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}
