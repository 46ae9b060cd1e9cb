# SPICE netlist readers

# Read a netlist's lines, each with its continuation lines joined
proc netlist_lines {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return [split [string map {"\n+" " "} $text] \n]
}

# Read a subcircuit's port list from a netlist
proc subckt_ports {file name} {
    foreach line [netlist_lines $file] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "subckt_ports: $file has no .subckt $name"
}
