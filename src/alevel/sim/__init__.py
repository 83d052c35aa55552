"""What every block's verification shares, written once and knowing no block by name: the ngspice
runner (`ngspice`), running a block's bench cases in their run folders with progress (`runner`),
the independent-check pairing, agreement and mismatch tails (`checks`), the C-V method of a MOS
capacitor (`cv`) and the datasheet's skeleton (`datasheet`). A block brings its benches, its
specification table and its analyses (alevel.blocks.<name>); the block flow (alevel.blockflow)
puts them together."""
