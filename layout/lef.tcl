# LEF abstract of the drawn macro, from its GDS, written into the current folder

gds read ../gds/kasadcdriver.gds
load kasadcdriver
select top cell
lef write kasadcdriver.lef -hide
quit -noprompt
