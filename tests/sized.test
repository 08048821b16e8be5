package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib sized.tcl]

set retina [file join $::root tool retina]
set cases [file join $::root tests cases]
set case_template [file join $cases sized_template.tcl]
set case_database [file join $cases sized_database.tcl]
set sized_out [makeDirectory sized]

proc template_text {} {
    set channel [open $::case_template]
    set text [read $channel]
    close $channel
    return $text
}

proc resolve_text {text} {
    set template [::retina::plan::parse $text edited]
    ::retina::sized::resolve $template edited [::retina::sized::load $::case_database]
}

# Resolves the template with one edit against the case database.
proc resolve_edited {from to} {
    set text [template_text]
    if {[string first $from $text] < 0} {
        error "test setup: '$from' is not in the template case"
    }
    resolve_text [string map [list $from $to] $text]
}

proc run_plan {args} {
    set status [catch {exec tclsh $::retina {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

# RESOLVING A TEMPLATE

test sized-resolve-1 {@dev.w becomes the database's 2} -body {
    dict get [resolve_text [template_text]] devices MN w
} -result 2

test sized-resolve-2 {model and length come from the same entry} -body {
    set fields [dict get [resolve_text [template_text]] devices MN]
    list [dict get $fields model] [dict get $fields l]
} -result {sky130_fd_pr__nfet_01v8 20}

test sized-resolve-3 {the sizing key is gone and fixed values stay} -body {
    set plan [resolve_text [template_text]]
    list [dict exists $plan sizing] [dict get $plan devices MP w]
} -result {0 1}

test sized-resolve-4 {a template without sizing fails} -body {
    resolve_edited "sizing part\n" ""
} -returnCodes error -result {edited: the template names no sizing section}

test sized-resolve-5 {a section missing from the database fails} -body {
    resolve_edited "sizing part" "sizing ota"
} -returnCodes error -result {edited: the design database has no section 'ota'}

test sized-resolve-6 {a name missing from the section fails} -body {
    resolve_edited "w @dev.w" "w @nodev.w"
} -returnCodes error -result {edited: device MN key w: '@nodev.w' is not in section part of the design database}

test sized-resolve-7 {a field missing from the entry fails} -body {
    resolve_edited "w @dev.w" "w @dev.width"
} -returnCodes error -result {edited: device MN key w: '@dev.width' is not in section part of the design database}

test sized-resolve-8 {@dev without a field fails} -body {
    resolve_edited "w @dev.w" "w @dev"
} -returnCodes error -result {edited: device MN key w: '@dev' is not in section part of the design database}

# DEVICE ENTRIES

test sized-devices-1 {a devices entry that is not pairs fails naming the template} -body {
    resolve_edited "devices \{\n" "devices \{\n    MX\n"
} -returnCodes error -result {edited: key devices: expected pairs of a device name and its fields}

test sized-devices-2 {a device that is not pairs fails naming the template and the device} -body {
    resolve_edited "role bottom model @dev.model" "role model @dev.model"
} -returnCodes error -result {edited: device MN: expected pairs of a field and its value}

test sized-devices-3 {a device without references that is not pairs fails too} -body {
    resolve_edited "role tail   model" "role model"
} -returnCodes error -result {edited: device MP: expected pairs of a field and its value}

test sized-devices-4 {a device given as one word fails} -body {
    resolve_edited "MP {leaf diffpair role tail   model sky130_fd_pr__pfet_01v8 w 1 l 8 nf 1 d OUT g MID s VDD b VDD}" "MP pfet"
} -returnCodes error -result {edited: device MP: expected pairs of a field and its value}

test sized-devices-5 {a device with one more pair still resolves} -body {
    dict get [resolve_edited "role bottom model @dev.model" "role bottom flavour plain model @dev.model"] devices MN
} -result {leaf mirror role bottom flavour plain model sky130_fd_pr__nfet_01v8 w 2 l 20 nf 1 d MID g IN s VSS b VSS}

test sized-devices-6 {a template without devices fails} -body {
    set text [template_text]
    resolve_text [string range $text 0 [string first "devices \{" $text]-1]
} -returnCodes error -result {edited: the template has no devices}

# EXPECTED VALUES

test sized-expect-1 {a template drawn for the database's value resolves, and expect leaves the plan} -body {
    set plan [resolve_edited "sizing part\n" "sizing part\nexpect {@dev.l 20}\n"]
    list [dict exists $plan expect] [dict get $plan devices MN l]
} -result {0 20}

test sized-expect-2 {a template drawn for another value stops the plan} -body {
    resolve_edited "sizing part\n" "sizing part\nexpect {@dev.l 40}\n"
} -returnCodes error -result {edited: the template is drawn for @dev.l = 40, but the design database gives 20}

test sized-expect-3 {an expected reference missing from the database fails} -body {
    resolve_edited "sizing part\n" "sizing part\nexpect {@dev.segments 2}\n"
} -returnCodes error -result {edited: key expect: '@dev.segments' is not in section part of the design database}

test sized-expect-4 {an expect entry that is no reference fails} -body {
    resolve_edited "sizing part\n" "sizing part\nexpect {segments 2}\n"
} -returnCodes error -result {edited: key expect: 'segments' is not a @ reference}

test sized-expect-5 {the ota template stops on a database with three mirror segments} -body {
    set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
    dict set database ota mirror_bottom segments 3
    set channel [open [file join $::root plan ota.tcl]]
    set template [::retina::plan::parse [read $channel] ota]
    close $channel
    ::retina::sized::resolve $template ota $database
} -returnCodes error -result {ota: the template is drawn for @mirror_bottom.segments = 2, but the design database gives 3}

# DATABASE FILES

test sized-load-1 {a missing database fails naming it} -body {
    ::retina::sized::load [file join $cases sized_none.tcl]
} -returnCodes error -match glob -result {*sized_none.tcl: cannot read the design database (run retina size first)}

test sized-load-2 {a database with an unclosed brace fails} -body {
    ::retina::sized::load [makeFile "part \{\n    dev {w 2 l 20}\n" sized_garbled.tcl]
} -returnCodes error -match glob -result {*sized_garbled.tcl: not a design database}

test sized-load-3 {a section given twice fails rather than keep the second} -body {
    ::retina::sized::load [file join $cases sized_database_twice.tcl]
} -returnCodes error -result "[file join $cases sized_database_twice.tcl]: key 'part' is given twice"

test sized-load-4 {the built database loads with its sections} -body {
    set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
    lmap section {ota filter rectifier bias} {dict exists $database $section}
} -result {1 1 1 1}

# WRITING AND READING BACK

test sized-write-1 {a written plan reads back with the same devices} -body {
    set plan [resolve_text [template_text]]
    set path [file join $sized_out pair.tcl]
    ::retina::sized::write_plan $plan $path sized.test
    set back [::retina::plan::read $path]
    set differ {}
    dict for {name fields} [dict get $plan devices] {
        dict for {key value} $fields {
            if {[dict get $back devices $name $key] ne $value} { lappend differ "$name $key" }
        }
    }
    list [dict keys [dict get $back devices]] $differ
} -result {{MN MP} {}}

test sized-write-2 {a folder in place of the plan fails} -body {
    ::retina::sized::write_plan [resolve_text [template_text]] $sized_out sized.test
} -returnCodes error -match glob -result {*sized: is a folder}

# RETINA PLAN

test sized-plan-1 {the ota plan carries the database sizes on all seventeen devices, the end dummies at the pair's width and the dummy's length} -body {
    set path [file join $sized_out ota.tcl]
    file delete $path
    lassign [run_plan plan [file join $::root plan ota.tcl] [file join $::root build sizing ab_pixel.tcl] $path] code
    set ota [dict get [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]] ota]
    set parts {MB master MBD dummy MT tail MP1A pair MP1S pair MP1D casc MP2A pair MP2S pair MP2D casc
        MN1A mirror_bottom MN1B mirror_bottom MN1T mirror_top MN2A mirror_bottom MN2B mirror_bottom MN2T mirror_top}
    set differ {}
    dict for {name fields} [dict get [::retina::plan::read $path] devices] {
        if {$name in {ME1 ME2}} {
            set part [dict create model [dict get $ota pair model] w [dict get $ota pair w] l [dict get $ota dummy l]]
        } else {
            set part [dict get $ota [dict get $parts $name]]
        }
        foreach key {model w l} {
            if {[dict get $fields $key] ne [dict get $part $key]} { lappend differ $name.$key }
        }
    }
    list $code [dict size [dict get [::retina::plan::read $path] devices]] $differ
} -result {0 17 {}}

test sized-plan-2 {a missing database exits 1 and writes nothing} -body {
    set path [file join $sized_out nodatabase.tcl]
    file delete $path
    lassign [run_plan plan [file join $::root plan ota.tcl] [file join $cases sized_none.tcl] $path] code output
    list $code [string match {retina plan: *sized_none.tcl: cannot read the design database*} $output] [file exists $path]
} -result {1 1 0}

test sized-plan-3 {the case template and database give a plan that reads back} -body {
    set path [file join $sized_out case.tcl]
    lassign [run_plan plan $case_template $case_database $path] code
    list $code [dict get [::retina::plan::read $path] devices MN w]
} -result {0 2}

test sized-plan-4 {a template with a device that is not pairs exits 1 naming both and writes nothing} -body {
    set path [file join $sized_out flat_device.tcl]
    file delete $path
    set template [file join $cases weak_template_flat_device.tcl]
    lassign [run_plan plan $template $case_database $path] code output
    list $code [string match "retina plan: $template: device MN: expected pairs of a field and its value*" $output] [file exists $path]
} -result {1 1 0}
