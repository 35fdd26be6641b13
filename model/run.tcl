namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {copstart_math esro dickson clamp loads copstart_model tb/model_run}
}

# Compiles the runner with the given parameters (a dict of model_run's
# parameters, file names included) into folder, runs it and returns its
# figures as a dict. Errors carry iverilog's or vvp's own message.
proc model::run {parameters folder} {
    variable root
    variable sources
    set program [file join $folder model.vvp]
    set command [list iverilog -g2012 -I [file join $root model] -o $program]
    dict for {name value} $parameters {
        if {[string match *_FILE $name]} {
            set value \"[file normalize $value]\"
        }
        lappend command -Pmodel_run.$name=$value
    }
    foreach source $sources {
        lappend command [file join $root model $source.sv]
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $program 2>@1} output]} {
        error "model run failed: $output"
    }
    set figures [model::figures $output]
    foreach name {vout_model_v f_model_mhz oscillating i_clamp_ua i_loads_ua} {
        if {![dict exists $figures $name]} {
            error "the model printed no $name:\n$output"
        }
    }
    return $figures
}

# The numeric "name = value" lines of a text, as printed by the runner,
# ngspice's print and the bench, as a dict.
proc model::figures {text} {
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Parameters as written by the model bench: one "NAME value" a line.
proc model::read_parameters {path} {
    set handle [open $path]
    set parameters [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {[llength $line] != 2} {
            close $handle
            error "$path: unreadable line '$line'"
        }
        dict set parameters {*}$line
    }
    close $handle
    return $parameters
}
