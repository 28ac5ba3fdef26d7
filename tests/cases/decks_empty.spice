* a cell left out on purpose, for the tests of a deck whose cell is missing
