// Newton limiting for the kit's OSDI transistors, preloaded into ngspice by the whole-circuit benches.
#define _GNU_SOURCE
#include <dlfcn.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <strings.h>

// OSDI 0.3 and 0.4 descriptors share this layout up to eval.
typedef struct {
    void *paras[4];
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimulationInfo;

typedef uint32_t (*Evaluate)(void *handle, void *instance, void *model, SimulationInfo *info);

typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    Evaluate eval;
} Descriptor;

// LIMITS
// Converged solutions of the macro stay within -0.4 to 4 V, so these bounds touch only run-away iterates.
#define LOWEST_V -2.0
#define HIGHEST_V 5.5
// Largest change of a terminal voltage from one Newton iteration to the next
#define STEP_V 0.6
#define LIMITED 1u
#define SLOTS 8

static Evaluate originals[SLOTS];
static uint32_t terminals[SLOTS];
static uint32_t mapping_offsets[SLOTS];
static int slots_used;
static uint32_t cache_offsets[SLOTS];
static unsigned long clamped, stepped;

// Terminal voltages of the last evaluation, kept behind the model's own instance data
typedef struct {
    uint32_t valid;
    double voltages[4];
} Cache;

static double bounded(double voltage, const Cache *cache, uint32_t terminal, uint32_t *limited)
{
    if (voltage != voltage) {
        *limited = LIMITED;
        clamped++;
        voltage = cache->valid ? cache->voltages[terminal] : 0.0;
    }
    if (cache->valid) {
        double change = voltage - cache->voltages[terminal];
        if (change > STEP_V || change < -STEP_V) {
            *limited = LIMITED;
            stepped++;
            voltage = cache->voltages[terminal] + (change > 0 ? STEP_V : -STEP_V);
        }
    }
    if (voltage > HIGHEST_V || voltage < LOWEST_V) {
        *limited = LIMITED;
        clamped++;
        voltage = voltage > HIGHEST_V ? HIGHEST_V : LOWEST_V;
    }
    return voltage;
}

// The limited iterate is written back into ngspice's solution, so every device on the node sees it, and
// the evaluation reports limiting, so ngspice does not take the iterate as converged.
static uint32_t evaluate(int slot, void *handle, void *instance, void *model, SimulationInfo *info)
{
    const uint32_t *mapping = (const uint32_t *)((char *)instance + mapping_offsets[slot]);
    Cache *cache = (Cache *)((char *)instance + cache_offsets[slot]);
    double *voltages = info->prev_solve;
    uint32_t limited = 0;
    if (voltages) {
        for (uint32_t terminal = 0; terminal < terminals[slot]; terminal++) {
            double *voltage = &voltages[mapping[terminal]];
            *voltage = bounded(*voltage, cache, terminal, &limited);
            cache->voltages[terminal] = *voltage;
        }
        cache->valid = 1;
    }
    return originals[slot](handle, instance, model, info) | limited;
}

// One entry point a slot, because eval is not told which descriptor it belongs to.
#define SLOT(n) static uint32_t evaluate##n(void *h, void *i, void *m, SimulationInfo *s) { return evaluate(n, h, i, m, s); }
SLOT(0) SLOT(1) SLOT(2) SLOT(3) SLOT(4) SLOT(5) SLOT(6) SLOT(7)
static const Evaluate wrappers[SLOTS] = {evaluate0, evaluate1, evaluate2, evaluate3, evaluate4, evaluate5, evaluate6, evaluate7};

// DLSYM INTERPOSER
typedef void *(*Lookup)(void *, const char *);

static Lookup real_lookup(void)
{
    static Lookup lookup;
    if (!lookup)
        lookup = (Lookup)dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.34");
    if (!lookup)
        lookup = (Lookup)dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.2.5");
    if (!lookup) {
        fprintf(stderr, "osdi_clamp: the C library's dlsym was not found\n");
        abort();
    }
    return lookup;
}

// PSP103VA and PSPNQS103VA
static int is_transistor(const char *name)
{
    return strncasecmp(name, "psp", 3) == 0;
}

static void *wrap_descriptors(void *handle, char *descriptors)
{
    const uint32_t *count = real_lookup()(handle, "OSDI_NUM_DESCRIPTORS");
    const uint32_t *size = real_lookup()(handle, "OSDI_DESCRIPTOR_SIZE");
    const uint32_t *minor = real_lookup()(handle, "OSDI_VERSION_MINOR");
    if (!count || !minor)
        return descriptors;
    // OSDI 0.3 has no size symbol, and its stride is not known here.
    if (!size) {
        if (is_transistor(((Descriptor *)descriptors)->name)) {
            fprintf(stderr, "osdi_clamp: %s has no OSDI_DESCRIPTOR_SIZE\n", ((Descriptor *)descriptors)->name);
            abort();
        }
        return descriptors;
    }
    size_t stride = *size;

    int wanted = 0;
    for (uint32_t index = 0; index < *count; index++)
        if (is_transistor(((Descriptor *)(descriptors + index * stride))->name))
            wanted = 1;
    if (!wanted)
        return descriptors;

    char *copy = malloc(*count * stride);
    if (!copy)
        abort();
    memcpy(copy, descriptors, *count * stride);
    for (uint32_t index = 0; index < *count; index++) {
        Descriptor *descriptor = (Descriptor *)(copy + index * stride);
        if (!is_transistor(descriptor->name))
            continue;
        if (slots_used == SLOTS) {
            fprintf(stderr, "osdi_clamp: more than %d transistor descriptors\n", SLOTS);
            abort();
        }
        originals[slots_used] = descriptor->eval;
        terminals[slots_used] = descriptor->num_terminals;
        mapping_offsets[slots_used] = descriptor->node_mapping_offset;
        if (descriptor->num_terminals > 4) {
            fprintf(stderr, "osdi_clamp: %s has %u terminals\n", descriptor->name, descriptor->num_terminals);
            abort();
        }
        cache_offsets[slots_used] = (descriptor->instance_size + 7u) & ~7u;
        descriptor->instance_size = cache_offsets[slots_used] + sizeof(Cache);
        descriptor->eval = wrappers[slots_used];
        fprintf(stderr, "osdi_clamp: limiting the terminals of %s to %g to %g V and steps of %g V\n", descriptor->name,
                LOWEST_V, HIGHEST_V, STEP_V);
        slots_used++;
    }
    return copy;
}

void *dlsym(void *handle, const char *symbol)
{
    void *found = real_lookup()(handle, symbol);
    if (found && strcmp(symbol, "OSDI_DESCRIPTORS") == 0)
        return wrap_descriptors(handle, found);
    return found;
}

__attribute__((destructor)) static void report(void)
{
    if (slots_used)
        fprintf(stderr, "osdi_clamp: %lu terminal voltages clamped, %lu steps limited\n", clamped, stepped);
}
