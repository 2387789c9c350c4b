# Design notes

Each note records one design failure met while building the synthesizer, with its cause and its fix, or the attempts made on a limit that is still missed. Every figure in these notes comes from the schematic (pre-layout, estimated wire loads, kit FinFET models), and each note names the run that made it. Runs called hand runs or scratch benches were made outside the sign-off command, on copies of the project's decks with a corner header, and are not kept.
