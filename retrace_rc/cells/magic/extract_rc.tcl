load $cell
select top cell
extract path {$run_dir}
extract all
ext2spice lvs
ext2spice cthresh 0

# resistance network
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on

ext2spice -o {$netlist}
quit -noprompt
