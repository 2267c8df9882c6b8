# Magic's antenna check on the whole drawn macro, run in an empty folder

gds read ../gds/kasadcdriver.gds
load kasadcdriver
select top cell
extract do local
extract no all
extract all
antennacheck
quit -noprompt
