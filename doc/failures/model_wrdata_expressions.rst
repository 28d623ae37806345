Rail current lost in the model's block run
==========================================

The block run wrote its vectors with ``wrdata block.txt v(outp)-v(outn) -i(vrail)-i(vpdsrc) ...``. ngspice joined the leading minus to the expression before it, so the file held one vector less than the reader expected, and the reader refused it (8 columns for 10).

Fix: the run writes ``i(vrail)+i(vpdsrc)`` as its own expression and the script changes the sign. The reader's column check is what caught it, so it stays.
