Tester session hung on a deck with errors
=========================================

A deck with a parameter error makes interactive ngspice ask whether to run anyway and wait on its input, so the first session test waited forever instead of failing.

Fix: the session parses its deck once in batch mode with no input first and refuses any error it reports, and only then opens the interactive session. A test case with an undefined parameter now fails at once.
