# Wake flip-flop with two asynchronous controls

The first wake catcher was a flip-flop on `ref` with an asynchronous set from `wake` and an asynchronous reset from `rst_n`. Icarus ran it, but Yosys's SystemVerilog front end stopped with "multiple asynchronous loads unsupported". The wake pin now clocks its own flip-flop with D tied high, and that flip-flop is reset by `rst_n` or by an acknowledge registered on `ref` outside STANDBY. A pulse that ends while the reference is stopped still sets it, and only a cycle of `ref` clears it.
