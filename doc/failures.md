# Design failures

Each failure met while designing Staquo, with its cause and its fix. Figures are from schematic runs at the typical corner unless a note says otherwise.

