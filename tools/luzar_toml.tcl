proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# TOML BLOCKS
# A block runs from one table header to the next; the text before the first header is its own.
proc blocks {text} {
    set result {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line] && $current ne ""} {
            lappend result [string trimright $current \n]
            set current {}
        }
        append current $line \n
    }
    if {[string trim $current] ne ""} {
        lappend result [string trimright $current \n]
    }
    return $result
}

proc header {block} {
    foreach line [split $block \n] {
        if {[regexp {^\s*(\[\[?[a-z_.]+\]\]?)} $line -> name]} {
            return $name
        }
    }
    return ""
}

proc value {block key} {
    if {[regexp -line "^\\s*$key\\s*=\\s*(.*)\$" $block -> found]} {
        return [string trim $found]
    }
    return ""
}

# Opening lines of a generated configuration, with the kind and kit of its limits
proc config_head {name limits} {
    return [list "name = \"$name\"" "kind = [value $limits kind]" "kit = [value $limits kit]" ""]
}
