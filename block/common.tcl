# shared by the block scripts, which set program to the name their messages start with

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "$::program: $message"
    exit 1
}

proc slurp {path what} {
    if {[catch {open $path} handle]} {
        fail "cannot read $what $path"
    }
    set text [read $handle]
    close $handle
    return $text
}
