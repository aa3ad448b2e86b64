"""Scripts of the rimstone-rom macro: code file, generators and waveform measures."""
