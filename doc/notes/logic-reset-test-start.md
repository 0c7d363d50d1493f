# Reset test read every output as unknown

The first reset test declared `rst_n` low from time zero and found all 18 outputs unknown. With no edge on `rst_n` and no clock edge yet, the asynchronous resets never ran in simulation. On silicon the reset is a level and the flip-flops would clear. The test now starts `rst_n` unknown and drives it low 0.5 ns later, as at power-up, and then reads 0 unknown outputs. The fb-domain flip-flops rely on the same edge, because fb does not toggle during reset.
