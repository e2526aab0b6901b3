/*
 * bus_master.c: the register-bus master of the co-simulation, the C side of mystrobe_cosim.sv.
 *
 * The C bring-up (fw/mystrobe.c) is a blocking function that polls. Here it runs as a coroutine on a stack
 * of its own (ucontext: one thread, deterministic). Each mystrobe_rd()/mystrobe_wr() it calls posts one bus
 * transaction and switches back to the simulation; mystrobe_cosim_tick(), called by the wrapper on every
 * falling edge of ref_clk, completes the posted transaction (it was presented on the previous falling edge
 * and taken by the logic on the rising edge between) and resumes the bring-up, which posts the next one.
 * So one access takes one reference cycle, and when ref stops the bring-up waits with the bus, as on chip.
 *
 * What the bring-up is told comes from the environment of the ngspice process (set by model/harness.py):
 *   MYSTROBE_FW_REF_KHZ   the reference frequency passed to mystrobe_bringup() (kHz, decimal), required
 *   MYSTROBE_FW_MODE      "bringup" (default): run mystrobe_bringup() once, then leave the bus idle;
 *                         "monitor": after it returns, poll mystrobe_status() for ever, clearing a sticky
 *                         flag once it has been seen (mystrobe_clear()), so its code and the re-lock show.
 * The wrapper's outputs fw_done and fw_rc carry the bring-up's return (then the monitor's latest status).
 * A missing or malformed variable stops the process with a message: the run fails, it is never a pass.
 */
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>

#include "mystrobe.h"

enum { BUS_IDLE = 0, BUS_RD = 1, BUS_WR = 2 };

static ucontext_t sim_ctx, fw_ctx;
static char fw_stack[256 * 1024];
static int fw_state;                    /* 0 not started, 1 running, 2 finished (bus idle for good) */
static int bus_kind = BUS_IDLE;         /* the transaction now presented on the bus */
static uint8_t bus_addr;
static uint16_t bus_wdata, bus_rdata;
static int fw_done, fw_rc;
static long fw_accesses;

static void die(const char *what)
{
    fprintf(stderr, "bus_master: %s\n", what);
    fflush(stderr);
    exit(3);
}

static void yield_to_sim(void)
{
    if (swapcontext(&fw_ctx, &sim_ctx) != 0)
        die("swapcontext to the simulation failed");
}

uint16_t mystrobe_rd(uint8_t a)
{
    bus_kind = BUS_RD;
    bus_addr = a;
    yield_to_sim();                     /* resumed one reference cycle later, with bus_rdata taken */
    return bus_rdata;
}

void mystrobe_wr(uint8_t a, uint16_t d)
{
    bus_kind = BUS_WR;
    bus_addr = a;
    bus_wdata = d;
    yield_to_sim();
}

static long env_long(const char *name, int required, long dflt)
{
    const char *s = getenv(name);
    char *end;
    long v;

    if (!s || !*s) {
        if (required) {
            fprintf(stderr, "bus_master: environment variable %s is not set\n", name);
            die("the bring-up has no reference argument");
        }
        return dflt;
    }
    v = strtol(s, &end, 10);
    if (*end) {
        fprintf(stderr, "bus_master: %s=%s is not a decimal integer\n", name, s);
        die("bad environment");
    }
    return v;
}

static void fw_main(void)
{
    const char *mode = getenv("MYSTROBE_FW_MODE");
    long khz = env_long("MYSTROBE_FW_REF_KHZ", 1, 0);
    int monitor = 0;

    if (mode && *mode) {
        if (!strcmp(mode, "monitor"))
            monitor = 1;
        else if (strcmp(mode, "bringup"))
            die("MYSTROBE_FW_MODE is neither bringup nor monitor");
    }
    if (khz < 0 || khz > 0xffffffffL)
        die("MYSTROBE_FW_REF_KHZ out of range of uint32_t");
    fw_rc = mystrobe_bringup((uint32_t)khz);
    fw_done = 1;
    fprintf(stderr, "bus_master: mystrobe_bringup(%ld) returned %d after %ld bus accesses\n",
            khz, fw_rc, fw_accesses);
    while (monitor) {
        int st = mystrobe_status();
        if (st != fw_rc)
            fprintf(stderr, "bus_master: status %d after %ld bus accesses\n", st, fw_accesses);
        fw_rc = st;
        if (st != MYSTROBE_OK && st != MYSTROBE_BUSY)
            mystrobe_clear();
    }
    bus_kind = BUS_IDLE;
    fw_state = 2;
    yield_to_sim();
    die("the finished bring-up was resumed");
}

/*
 * Called by mystrobe_cosim.sv on every falling edge of ref_clk with rst_n high (the bring-up starts on the
 * first; a reset later in a run is not modelled here). rdata is the logic's read data, valid since the
 * rising edge that took the presented transaction. Returns the next transaction's signals.
 */
void mystrobe_cosim_tick(int rdata, int *addr, int *wdata, int *we, int *re, int *done, int *rc)
{
    if (fw_state == 0) {
        if (getcontext(&fw_ctx) != 0)
            die("getcontext failed");
        fw_ctx.uc_stack.ss_sp = fw_stack;
        fw_ctx.uc_stack.ss_size = sizeof fw_stack;
        fw_ctx.uc_link = NULL;
        makecontext(&fw_ctx, fw_main, 0);
        fw_state = 1;
        if (swapcontext(&sim_ctx, &fw_ctx) != 0)
            die("swapcontext to the bring-up failed");
    } else if (fw_state == 1) {
        /* the transaction presented on the last falling edge was taken on the rising edge since */
        if (bus_kind == BUS_RD)
            bus_rdata = (uint16_t)rdata;
        fw_accesses++;
        if (swapcontext(&sim_ctx, &fw_ctx) != 0)
            die("swapcontext to the bring-up failed");
    }
    *addr = bus_kind == BUS_IDLE ? 0 : bus_addr;
    *wdata = bus_kind == BUS_WR ? bus_wdata : 0;
    *we = bus_kind == BUS_WR;
    *re = bus_kind == BUS_RD;
    *done = fw_done;
    *rc = fw_rc;
}
