# netgen setup of LVS's per-device comparison (signoff/lvs.py, issue 35): the kit's
# own setup, then no parallel or series merging of the kit's devices.  Merged, a
# unit of a parallel array (w add) or a segment of a series chain (l add) could be
# off by more than the kit's tolerance while the sum is inside it; unmerged, every
# drawn device is compared with one schematic device at the kit's tolerances.
source ${kit_setup}
foreach circuit {1 2} {
    foreach dev [cells list -all -circuit$$circuit] {
        if {[string match ${prefix}* $$dev]} {
            property "-circuit$$circuit $$dev" parallel disable
            property "-circuit$$circuit $$dev" series disable
        }
    }
}
