namespace eval ::retina::sized {}

proc ::retina::sized::fail {message} {
    return -code error -errorcode {RETINA SIZED} $message
}

# Reads a data file of the tool, a dict with comment lines that is never
# evaluated, with the messages for a missing and for a garbled file. A key
# given twice fails, because the dict would keep only the last.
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
    dict for {key count} [::retina::plan::repeated $body] {
        fail "$path: key '$key' is given [::retina::plan::times $count]"
    }
    return $body
}

proc ::retina::sized::load {path} {
    data_file $path "cannot read the design database (run retina size first)" "not a design database"
}

# One @part.field or @field of a template, looked up in a section; only a
# single value resolves.
proc ::retina::sized::lookup {sizes reference section where} {
    set path [split [string range $reference 1 end] .]
    if {[llength $path] ni {1 2} || ![dict exists $sizes {*}$path]
        || [llength [dict get $sizes {*}$path]] != 1} {
        fail "$where: '$reference' is not in section $section of the design database"
    }
    dict get $sizes {*}$path
}

# Replaces every @part.field of a plan template with the database's value
# from the section that the template's sizing key names. The template's
# expect key pairs references with the values its structure was drawn for
# (such as a segment count), and any other value stops the plan.
proc ::retina::sized::resolve {template where database} {
    if {![dict exists $template sizing]} {
        fail "$where: the template names no sizing section"
    }
    set section [dict get $template sizing]
    if {![dict exists $database $section]} {
        fail "$where: the design database has no section '$section'"
    }
    set sizes [dict get $database $section]
    set plan [dict remove $template sizing expect]
    if {[dict exists $template expect]} {
        set expect [dict get $template expect]
        if {[catch {dict size $expect}]} {
            fail "$where: key expect: expected pairs of a reference and its value"
        }
        dict for {reference value} $expect {
            if {![string match @* $reference]} {
                fail "$where: key expect: '$reference' is not a @ reference"
            }
            set found [lookup $sizes $reference $section "$where: key expect"]
            if {$found ne $value} {
                fail "$where: the template is drawn for $reference = $value, but the design database gives $found"
            }
        }
    }
    if {![dict exists $plan devices]} {
        fail "$where: the template has no devices"
    }
    set devices [dict get $plan devices]
    if {[catch {dict size $devices}]} {
        fail "$where: key devices: expected pairs of a device name and its fields"
    }
    dict for {name device} $devices {
        if {[catch {dict size $device}]} {
            fail "$where: device $name: expected pairs of a field and its value"
        }
        dict for {key value} $device {
            if {![string match @* $value]} continue
            dict set plan devices $name $key [lookup $sizes $value $section "$where: device $name key $key"]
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
    foreach key {tiles budget shield} {
        if {[dict exists $plan $key]} {
            lappend lines "" [list $key [dict get $plan $key]]
        }
    }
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
