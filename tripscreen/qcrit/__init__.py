"""The Qcrit method: strikes, searches, the screen and its analysis."""
