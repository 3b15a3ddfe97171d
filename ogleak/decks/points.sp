* ogleak chosen points @CELL@ @PROCESS@
.option scale=1e-6
@MODELS@
.include "@NETLIST@"
.option gmin=@GMIN@ abstol=1e-16

xdut @PORTS@ @CELL@
@SOURCES@

.control
set num_threads=1
set numdgt=12
option vntol=1e-2
@POINTS@
echo "ogleak done"
quit
.endc
.end
