namespace eval synthesis {
    variable watchdog 300
    variable counter 0
}

# TOOL RUNS
# Each run gets TMPDIR=/tmp, because yosys's abc hangs where TERM is unset or
# dumb and TMPDIR is long. A run past the watchdog fails. Returns the exit
# status and the output.

proc synthesis::run {folder log args} {
    variable watchdog
    set status 0
    if {[catch {exec env TMPDIR=/tmp timeout $watchdog {*}$args > [file join $folder $log] 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0]: $message"
        }
        set status [lindex $code 2]
    }
    set chan [open [file join $folder $log] r]
    set output [read $chan]
    close $chan
    if {$status == 124} {
        error "[lindex $args 0] ran past its watchdog of $watchdog s"
    }
    list $status $output
}

# Every line that names a warning or an error, and the exit status unless 0.
proc synthesis::complaints {result} {
    lassign $result status output
    set found [lsearch -all -inline -regexp [split $output \n] {(?i)\m(warning|error)}]
    if {$status != 0} {
        lappend found "exit $status"
    }
    return $found
}

proc synthesis::folder {} {
    variable counter
    set folder [file join /tmp synthesis-[pid]-[incr counter]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc synthesis::present {paths} {
    foreach path $paths {
        if {![file isfile $path]} {
            error "$path: not found"
        }
    }
}

# READERS
# Each returns the complaint lines of its run, none for a clean read.

proc synthesis::plain {path} {
    present [list $path]
    set folder [folder]
    try {
        complaints [run $folder yosys.log yosys -p "read_liberty [file normalize $path]"]
    } finally {
        file delete -force $folder
    }
}

proc synthesis::opensta {path} {
    complaints [sta [list $path]]
}

# OpenSTA reads the libraries, then runs the commands.
proc synthesis::sta {libraries {commands {}}} {
    present $libraries
    set folder [folder]
    set chan [open [file join $folder read.tcl] w]
    foreach path $libraries {
        puts $chan "read_liberty [file normalize $path]"
    }
    puts $chan [join $commands \n]
    close $chan
    try {
        run $folder sta.log sta -no_init -no_splash -exit [file join $folder read.tcl]
    } finally {
        file delete -force $folder
    }
}

# The commands of ORFS's synthesis, reading the kit's Liberty and ours as the
# platform lists them, with one round of the flow's abc speed script and the
# platform's driver and load. synth runs with -noabc, as the flow does with
# SYNTH_ARGS = -noabc, because its own abc prints a scorr warning for every
# network without registers. Every cell must be mapped at the end, and the
# netlist is written where one is named.
proc synthesis::flow {kit libraries design top {netlist {}}} {
    present [concat [list $kit $design] $libraries]
    set folder [folder]
    set all [lmap path [concat [list $kit] $libraries] {file normalize $path}]
    set liberty [join [lmap path $all {string cat "-liberty " $path}]]
    set chan [open [file join $folder abc.constr] w]
    puts $chan "set_driving_cell sg13g2_buf_4\nset_load 6.0"
    close $chan
    set chan [open [file join $folder abc.script] w]
    puts $chan [join {{&get -n} &st &dch &nf &put {buffer -c} topo {stime -c} {upsize -c} {dnsize -c}} \n]
    close $chan
    set output [expr {$netlist eq {} ? [file join $folder mapped.v] : [file normalize $netlist]}]
    set commands [list \
        "read_liberty -overwrite -setattr liberty_cell -lib $all" \
        "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $all" \
        "read_verilog -defer -sv [file normalize $design]" \
        "hierarchy -check -top $top" \
        "synth -flatten -top $top -noabc" \
        "opt -purge" \
        "dfflibmap $liberty" \
        "opt" \
        "setundef -zero" \
        "abc -script [file join $folder abc.script] $liberty -constr [file join $folder abc.constr]" \
        "splitnets" \
        "opt_clean -purge" \
        "select -assert-none t:\$*" \
        "check -assert" \
        "stat $liberty" \
        "write_verilog -noattr -noexpr $output"]
    set chan [open [file join $folder flow.ys] w]
    puts $chan [join $commands \n]
    close $chan
    try {
        complaints [run $folder yosys.log yosys -s [file join $folder flow.ys]]
    } finally {
        file delete -force $folder
    }
}
