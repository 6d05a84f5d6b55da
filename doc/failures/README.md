# Design-failure notes

Each note gives what was seen, the cause and the fix. Unless a note names a
bench of the project, its figures come from scratch ngspice decks run on the
schematic cells while they were designed, with ideal stand-ins for the other
cells; those decks are not kept in the repository.
