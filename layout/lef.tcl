# LEF abstract of the drawn top cell, written by Magic from build/gds/mautrim.gds (make lef)
# Every label of the top cell becomes a port; the whole vertical sides of the ring are the supply
# pins, marked power and ground, and -hide covers all other metal with obstructions.
gds read build/gds/mautrim.gds
load mautrim
select top cell
port makeall
foreach {name use class} {
    VDD power inout  VSS ground inout  INP signal input  VREF signal input  OUT signal output
    IREF signal input  TRIM0 signal input  TRIM1 signal input  TRIM2 signal input
    TRIM3 signal input  TRIM4 signal input  TRIM5 signal input  GAIN signal input
} {
    port $name use $use
    port $name class $class
}
lef write build/lef/mautrim.lef -hide
quit -noprompt
