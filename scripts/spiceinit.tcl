#-------------------------------------------------------------------------------
# spiceinit.tcl   ngspice start-up file of a run folder
#-------------------------------------------------------------------------------

# ngspice reads .spiceinit from the folder it starts in, so every folder that
# runs the kit's PSP models gets one: one thread and the OSDI models.
proc write_spiceinit {dir} {
    global env
    set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join [list \
        "set num_threads=1" "set ng_nomodcheck" \
        "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" \
        "osdi $osdi/r3_cmc.osdi" "osdi $osdi/mosvar.osdi"] \n]
    close $handle
}
