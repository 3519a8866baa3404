# capacitance-only extraction of integrator1, flattened, one device a finger;
# merge_fingers.py merges the parallel fingers afterwards

crashbackups stop
drc off

if {[catch {

gds read ../layout/integrator1.gds
load integrator1
select top cell
expand

# coupling between the generated devices and the routing above them is only
# extracted in full on a flat cell
flatten integrator1_flat
load integrator1_flat
select top cell

extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o integrator1_magic.spice

} message]} {
    puts stderr "integrator1 extraction failed: $message"
    exit 1
}

quit -noprompt
