# ----------------------------------------------------------------------
# devices.tcl  Thick-oxide transistors from the kit's generators
# ----------------------------------------------------------------------

proc fail {device message} {
    puts stdout "IDSEL-ERROR $device: $message"
    exit 1
}

# Seed Magic's random generator. get_gencell_name draws random subcell
# names, which would change the GDS on every run.
random seed $env(IDSEL_SEED)

if {[catch {open $env(IDSEL_DEVICE_LIST) r} handle]} {
    fail list "cannot read the device list: $handle"
}
set lines [split [read $handle] "\n"]
close $handle

foreach line $lines {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 7} {
        fail list "garbled line \"$line\""
    }
    lassign $line name type width length fingers topc botc
    if {$type ni {sg13_hv_nmos sg13_hv_pmos}} {
        fail $name "device type $type is not a thick-oxide transistor"
    }

    # Leave out vias and the guard ring. Metal2 stays free for routing, and
    # the tap ties the wells.
    set parameters [dict create \
        w $width l $length nf $fingers m 1 \
        guard 0 topc $topc botc $botc full_metal 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]

    if {[catch {
        load $name -silent
        box 0 0 0 0
        magic::gencell sg13g2::$type ${name}_device {*}$parameters
        gds write $name.gds
    } message]} {
        fail $name $message
    }
}

quit -noprompt
