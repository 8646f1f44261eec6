namespace eval lakesizer::kit {
    variable name sky130A
}

proc lakesizer::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc lakesizer::kit::library {} {
    variable name
    set path [file join [root] $name libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "kit library $path is missing"
    }
    return $path
}

proc lakesizer::kit::magicrc {} {
    variable name
    set path [file join [root] $name libs.tech magic $name.magicrc]
    if {![file readable $path]} {
        error "kit magicrc $path is missing"
    }
    return $path
}
