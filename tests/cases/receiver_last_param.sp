* A later .param replaces an earlier one

* The same name is given twice, as signoff's --at does after a netlist's own
.param l_test=1
.subckt load a b l=1
rload a b {l}
.ends load
vsupply in 0 1
xload in 0 load l={l_test}
.param l_test=4

.control
set num_threads=1
op
let current = -i(vsupply)
echo $&current > current.txt
.endc

.end
