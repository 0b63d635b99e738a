"""klayout.db layouts of the converter's cells."""
