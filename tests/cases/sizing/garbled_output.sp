Deck that prints a garbled figure

Va a 0 0.1
Ra a 0 1k

.control
op
echo "ron_w = fast"
.endc
.end
