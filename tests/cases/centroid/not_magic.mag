not a layout
