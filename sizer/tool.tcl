namespace eval tool {}

# RUNNING A TOOL
# The command runs under bash in its own folder, with timeout(1) as the
# watchdog. bash's times gives the CPU seconds of everything it started,
# which the loop's budget is planned from. A tool killed by the watchdog is an
# error with code {TOOL WATCHDOG}: the caller stops rather than reject a point,
# so that no verdict depends on the machine's speed.
proc tool::run {folder command log {watchdog 600}} {
    if {![file isdirectory $folder]} {
        return -code error -errorcode {TOOL FOLDER} "no folder $folder"
    }
    if {[auto_execok [lindex $command 0]] eq {}} {
        return -code error -errorcode {TOOL MISSING} "[lindex $command 0] is not on PATH"
    }
    set line "[join [lmap word $command {shell_quote $word}]] > [shell_quote $log] 2>&1 < /dev/null"
    set script "cd [shell_quote $folder] && { $line; status=\$?; times; exit \$status; }"
    set wall [clock milliseconds]
    set status [catch {exec -ignorestderr timeout -k 5 $watchdog bash -c $script} output details]
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set code 0
    if {$status} {
        set error [dict get $details -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error -errorcode {TOOL CRASH} "[lindex $command 0] in $folder: $output"
        }
        set code [lindex $error 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    if {$code == 124 || $code == 137} {
        return -code error -errorcode {TOOL WATCHDOG} \
            "[lindex $command 0] in $folder passed its watchdog of $watchdog s"
    }
    dict create status $code cpu [child_seconds $output] wall $wall log [file join $folder $log]
}

proc tool::shell_quote {word} {
    return '[string map {' '\\''} $word]'
}

# bash's times prints the shell's own times, then its children's.
proc tool::child_seconds {text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^\d+m[\d.]+s \d+m[\d.]+s$}]
    if {[llength $lines] < 2} {
        return -code error -errorcode {TOOL TIMES} "no CPU times in '$text'"
    }
    set total 0
    foreach part [lindex $lines end] {
        regexp {^(\d+)m([\d.]+)s$} $part -> minutes seconds
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}
