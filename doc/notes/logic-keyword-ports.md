# Ports named ref and strong

Icarus and Yosys rejected the first version of `dorac_ctrl` at its port list, because `ref` and `strong` are SystemVerilog keywords. The ports must keep the names of the `dorac` netlist, so they are declared as escaped identifiers (`\ref`, `\strong`). A netlist written from the RTL names them `ref` and `strong`, and the benches connect them by those escaped names.
