Deck that reports an error and still prints

Va a 0 0.1
Ra a 0 1k

.control
op
echo "Error: the deck found a fault"
echo "ron_w = 1"
.endc
.end
