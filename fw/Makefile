# The C bring-up, compiled on the host with gcc (the co-simulation builds it itself: model/cosim/build.py).
#   make -C fw          compile mystrobe.c (warnings are errors) into ../build/fw/mystrobe.o
#   make -C fw test     the host tests against the fake register file (tests/test_fw.py)
CC      := gcc
CFLAGS  ?= -std=c11 -O2 -Wall -Wextra -Werror -pedantic
OUT     := ../build/fw

.PHONY: all test clean
all: $(OUT)/mystrobe.o

$(OUT)/mystrobe.o: mystrobe.c mystrobe.h mystrobe_regs.h
	@mkdir -p $(OUT)
	$(CC) $(CFLAGS) -I. -c mystrobe.c -o $@

test:
	cd .. && python3 -m pytest -q tests/test_fw.py

clean:
	rm -rf $(OUT)
