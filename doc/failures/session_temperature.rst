Session temperature lost at reset
=================================

The tester session changes temperature with an option and code with alterparam and reset. Reset returned the circuit to the deck's own temperature, so the trim search of the dc bench ran at the run's temperature instead of 27 C, and the chosen code moved from 16 at -40 C to 21 at 125 C.

Fix: the session re-applies its temperature after every reset, and a test checks that a temperature holds across reset.
