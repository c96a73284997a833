# ============================================================================
# Makefile    Shared library of the Ovesta bring-up code
# ============================================================================

HERE   := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CC     := gcc
CFLAGS := -std=c99 -O2 -fPIC -Wall -Wextra -Werror
OUT    ?= $(abspath $(HERE)../build/sw)

SOURCES := ovesta.c
HEADERS := ovesta.h

.PHONY: all clean

all: $(OUT)/libovesta.so

$(OUT)/libovesta.so: $(addprefix $(HERE),$(SOURCES) $(HEADERS))
	@mkdir -p $(OUT)
	$(CC) $(CFLAGS) -shared -o $@ $(addprefix $(HERE),$(SOURCES))

clean:
	rm -f $(OUT)/libovesta.so
