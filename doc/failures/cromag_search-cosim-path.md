# cromag_search: d_cosim could not find the compiled logic

With `$ROOT/build/rtl/cromag_search_cosim.vvp` in sim_args the deck worked under signoff, which replaces $ROOT, but a plain ngspice run passed the text through in lower case and Icarus could not open `$root/...`. ngspice then either hung or ran with every code stuck at 0 and no error. A relative path worked only when ngspice ran in the project root, not in signoff's run folders. make rtl now writes build/rtl/cromag_search_cosim.inc with the model line and the absolute path, and benches/search_cosim.inc includes it relative to its own folder, so both runs find the file. ngspice lowers the case of that path as well, so a plain run needs a project path in lower case (signoff links the file into its run folder and is not affected).
