# Lane model

The real-number SystemVerilog lane model is not built yet, and stands in `signoff/pending`. It will
carry 16 data lanes and the forwarded clock, with its parameters fitted from block simulations at the
same corner.
