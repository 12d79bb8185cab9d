load $cell
select top cell
extract path {$run_dir}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {$netlist}
quit -noprompt
