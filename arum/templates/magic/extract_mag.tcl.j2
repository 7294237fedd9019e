if {[catch {
drc off
addpath {{ mag_dir }}
load {{ cell_name }}
flatten {{ flat_name }}
load {{ flat_name }}
select top cell
expand
# the extraction commands of signoff's rc route, so that only the drawn cuts differ from it
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {{ output }}
} problem]} {
    puts "arum error: $problem"
} else {
    puts "arum done"
}
quit -noprompt
